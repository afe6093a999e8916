v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -420 0 1 {name=p1 lab=vdda}
C {iopin.sym} -100 220 0 1 {name=p2 lab=vssa}
C {ipin.sym} -100 0 0 0 {name=p3 lab=ina}
C {ipin.sym} -100 160 0 0 {name=p4 lab=inb}
C {opin.sym} 1000 -100 0 0 {name=p5 lab=out}
T {Level shifter} -100 -560 0 0 0.5 0.5 {}
T {latch} 340 -340 0 0 0.3 0.3 {}
T {pull-downs} 300 110 0 0 0.3 0.3 {}
T {clock driver} 860 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -230 0 1 {name=M3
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
T {hvt at minimum width, so M1 can
overpower it at vring 0.80 V at fast_hot.
L 0.18 keeps its gate load on nb small.} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -230 0 0 {name=M4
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
T {L 0.35 balances the rise of nb against
its pull-down by M2, so the rising and
falling clock edges sit within half a
stage of even spacing.} 540 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M1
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
T {lvt to flip the latch from a 0.80 V tap.
M1 and M2 together put about 1.8 fF
of gate on each tap.} 300 40 0 0 0.2 0.2 {}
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
T {wider than M1, because its slow
rising tap at slow_cold bottom sets
the rising clock edge.} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -230 0 0 {name=M6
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
T {minimum size: light load on nb,
drives one clkbuf_2} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M5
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
T {minimum size: light load on nb,
drives one clkbuf_2} 860 40 0 0 0.2 0.2 {}
N -100 -420 280 -420 {lab=vdda}
N 280 -420 520 -420 {lab=vdda}
N 520 -420 840 -420 {lab=vdda}
N -100 220 280 220 {lab=vssa}
N 280 220 520 220 {lab=vssa}
N 520 220 840 220 {lab=vssa}
N 280 -260 280 -420 {lab=vdda}
N 280 30 280 220 {lab=vssa}
N 520 -260 520 -420 {lab=vdda}
N 520 30 520 220 {lab=vssa}
N 840 -260 840 -420 {lab=vdda}
N 840 30 840 220 {lab=vssa}
N 280 -200 280 -160 {lab=na}
N 280 -160 280 -100 {lab=na}
N 520 -200 520 -160 {lab=nb}
N 520 -160 520 -100 {lab=nb}
N 520 -100 520 -30 {lab=nb}
N 320 -230 350 -230 {lab=nb}
N 350 -230 450 -160 {lab=nb}
N 450 -160 520 -160 {lab=nb}
N 480 -230 450 -230 {lab=na}
N 450 -230 350 -160 {lab=na}
N 350 -160 280 -160 {lab=na}
N -100 0 240 0 {lab=ina}
N -100 160 450 160 {lab=inb}
N 450 160 450 0 {lab=inb}
N 450 0 480 0 {lab=inb}
N 520 -100 660 -100 {lab=nb}
N 800 -230 770 -230 {lab=nb}
N 770 -230 770 -100 {lab=nb}
N 770 -100 770 0 {lab=nb}
N 770 0 800 0 {lab=nb}
N 840 -200 840 -100 {lab=out}
N 840 -100 840 -30 {lab=out}
N 840 -100 1000 -100 {lab=out}
N 280 -230 170 -230 {lab=vdda}
N 520 -230 630 -230 {lab=vdda}
N 840 -230 950 -230 {lab=vdda}
N 280 0 390 0 {lab=vssa}
N 520 0 630 0 {lab=vssa}
N 840 0 950 0 {lab=vssa}
N 280 -100 280 -30 {lab=na}
N 660 -100 770 -100 {lab=nb}
C {lab_wire.sym} 280 -100 0 0 {name=l1 lab=na}
C {lab_wire.sym} 660 -100 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 170 -230 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 630 -230 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 950 -230 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 390 0 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 630 0 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 950 0 0 1 {name=l8 lab=vssa}
