v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=ina}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=inb}
C {devices/opin.sym} -400 -100 0 0 {name=p5 lab=out}
T {latch} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M3
L=0.18
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {hvt at minimum width, so M1 can overpower it at vring 0.80 V\nat fast_hot. L 0.18 keeps its gate load on nb small.} 60 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -300 0 0 {name=M4
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {L 0.35 balances the rise of nb against its pull-down by M2, so the\nrising and falling clock edges sit within half a stage of even spacing.} 560 -325 0 0 0.2 0.2 {}
T {pull-downs} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=0.74
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {lvt to flip the latch from a 0.80 V tap. M1 and M2 together\nput about 1.8 fF of gate on each tap.} 60 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2
L=0.15
W=0.94
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {wider than M1, because its slow rising tap at slow_cold\nbottom sets the rising clock edge.} 560 -25 0 0 0.2 0.2 {}
T {clock driver} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {minimum size: light load on nb, drives one clkbuf_2} 1060 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {minimum size: light load on nb, drives one clkbuf_2} 1060 -25 0 0 0.2 0.2 {}
