v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1100 0 1 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vssa sim_pinnumber=2}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=vin sim_pinnumber=3}
C {ipin.sym} 0 -955 0 0 {name=p4 lab=on sim_pinnumber=4}
C {ipin.sym} 0 -10 0 0 {name=p5 lab=slow sim_pinnumber=5}
C {iopin.sym} 0 -150 0 1 {name=p6 lab=ib1 sim_pinnumber=6}
C {iopin.sym} 0 -780 0 1 {name=p7 lab=ib2 sim_pinnumber=7}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=vb sim_pinnumber=8}
C {iopin.sym} 2460 -620 0 0 {name=p9 lab=force sim_pinnumber=9}
C {iopin.sym} 2460 -500 0 0 {name=p10 lab=sense sim_pinnumber=10}
T {Folded PMOS flipped-voltage follower} 0 -1260 0 0 0.5 0.5 {}
T {fold node Y is net ib1, node Z is net ib2} 0 -1190 0 0 0.3 0.3 {}
T {force and sense meet at vring in the core} 2290 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MIS
W=1
L=0.15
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
T {mode inverter, minimum} 360 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MISP
W=2
L=0.15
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
T {mode inverter} 360 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -900 0 0 {name=MIO
W=1
L=0.15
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
T {power-down inverter,
minimum} 390 -913 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1010 0 0 {name=MIOP
W=2
L=0.15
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
T {power-down inverter} 390 -1017 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -440 0 0 {name=M1A
W=200
L=0.5
nf=40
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
T {M1 segment: hvt tracks
the ring, weak inversion
for gm, L = 0.5 um keeps
vin above 0 V} 945 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=MS1A
W=10
L=0.15
nf=2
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
T {drain switch at Y (0.3 to 0.45 V),
always on to match} 835 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -440 0 0 {name=M1B
W=200
L=0.5
nf=40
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
T {M1 segment: hvt tracks
the ring, weak inversion
for gm, L = 0.5 um keeps
vin above 0 V} 1265 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -260 0 0 {name=MS1B
W=10
L=0.15
nf=2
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
T {drain switch at Y (0.3 to 0.45 V),
off in slow mode} 1155 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -440 0 0 {name=M1C
W=200
L=0.5
nf=40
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
T {M1 segment: hvt tracks
the ring, weak inversion
for gm, L = 0.5 um keeps
vin above 0 V} 1585 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -260 0 0 {name=MS1C
W=10
L=0.15
nf=2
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
T {drain switch at Y (0.3 to 0.45 V),
off in slow mode} 1475 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 -440 0 0 {name=M1D
W=200
L=0.5
nf=40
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
T {M1 segment: hvt tracks
the ring, weak inversion
for gm, L = 0.5 um keeps
vin above 0 V} 1905 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -260 0 0 {name=MS1D
W=10
L=0.15
nf=2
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
T {drain switch at Y (0.3 to 0.45 V),
off in slow mode} 1795 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -260 0 0 {name=M3
W=20
L=0.5
nf=4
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
T {fold cascode, 40 uA,
moderate inversion} 560 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -1000 0 0 {name=M2
W=300
L=0.5
nf=60
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {pass device: standard Vt keeps Vsg
and the Ib2 source's headroom at
fast_hot, 1200/0.5 um for 57 mV
over Vdsat at slow_cold} 1930 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -920 0 0 {name=MPZ
W=4
L=0.15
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
T {holds Z at vdda while
ibias is removed} 600 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -570 0 0 {name=MPD
W=4
L=0.15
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
T {pulls vring to ground
while ibias is removed} 2260 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 -730 0 0 {name=RZ
L=1.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {1.2 kohm nulling resistor,
moves the Miller zero into
the left half plane} 590 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -650 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Miller capacitor, a third
of 5.4 pF for 58 deg
at fast_hot} 880 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -650 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Miller capacitor, a
third of 5.4 pF} 1030 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -590 0 0 {name=CO1 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
T {vring decoupling,
half of 4.2 pF} 1900 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -590 0 0 {name=CO2 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
T {vring decoupling,
half of 4.2 pF} 2040 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -650 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Miller capacitor, a
third of 5.4 pF} 1170 -605 0 0 0.2 0.2 {}
N 0 -955 160 -955 {lab=on}
N 180 -1010 160 -1010 {lab=on}
N 160 -1010 160 -955 {lab=on}
N 160 -955 160 -900 {lab=on}
N 160 -900 180 -900 {lab=on}
N 160 -900 160 -810 {lab=on}
N 160 -810 520 -810 {lab=on}
N 520 -810 520 -920 {lab=on}
N 520 -920 540 -920 {lab=on}
N 220 -1040 220 -1100 {lab=vdda}
N 220 -980 220 -955 {lab=off}
N 220 -955 220 -930 {lab=off}
N 220 -955 300 -955 {lab=off}
N 220 -870 220 -850 {lab=vssa}
N 220 -1010 330 -1010 {lab=vdda}
N 220 -900 330 -900 {lab=vssa}
N 580 -950 580 -1100 {lab=vdda}
N 580 -890 580 -780 {lab=ib2}
N 580 -920 690 -920 {lab=vdda}
N 0 -780 540 -780 {lab=ib2}
N 540 -780 580 -780 {lab=ib2}
N 580 -780 820 -780 {lab=ib2}
N 820 -780 1720 -780 {lab=ib2}
N 1720 -780 1720 -1000 {lab=ib2}
N 1720 -1000 1760 -1000 {lab=ib2}
N 540 -290 540 -780 {lab=ib2}
N 0 -260 500 -260 {lab=vb}
N 540 -230 540 -150 {lab=ib1}
N 0 -150 540 -150 {lab=ib1}
N 540 -260 650 -260 {lab=vssa}
N 0 -1100 220 -1100 {lab=vdda}
N 220 -1100 580 -1100 {lab=vdda}
N 580 -1100 1800 -1100 {lab=vdda}
N 1800 -1030 1800 -1100 {lab=vdda}
N 1800 -970 1800 -620 {lab=force}
N 1800 -1000 1910 -1000 {lab=vdda}
N 820 -760 820 -780 {lab=ib2}
N 820 -700 820 -680 {lab=zc}
N 820 -680 880 -680 {lab=zc}
N 920 -680 1060 -680 {lab=zc}
N 1060 -680 1200 -680 {lab=zc}
N 800 -730 780 -730 {lab=vssa}
N 920 -620 1060 -620 {lab=force}
N 1060 -620 1200 -620 {lab=force}
N 1200 -620 1800 -620 {lab=force}
N 1800 -620 1940 -620 {lab=force}
N 1940 -620 2080 -620 {lab=force}
N 2080 -620 2240 -620 {lab=force}
N 2240 -620 2460 -620 {lab=force}
N 1940 -560 1940 -545 {lab=vssa}
N 2080 -560 2080 -545 {lab=vssa}
N 2240 -600 2240 -620 {lab=force}
N 2200 -570 2180 -570 {lab=off}
N 2240 -540 2240 -525 {lab=vssa}
N 2240 -570 2330 -570 {lab=vssa}
N 2460 -500 1890 -500 {lab=sense}
N 1890 -500 1780 -500 {lab=sense}
N 1780 -500 1570 -500 {lab=sense}
N 1570 -500 1460 -500 {lab=sense}
N 1460 -500 1250 -500 {lab=sense}
N 1250 -500 1140 -500 {lab=sense}
N 1140 -500 930 -500 {lab=sense}
N 930 -500 820 -500 {lab=sense}
N 0 -380 760 -380 {lab=vin}
N 760 -380 1080 -380 {lab=vin}
N 1080 -380 1400 -380 {lab=vin}
N 1400 -380 1720 -380 {lab=vin}
N 220 -10 600 -10 {lab=slow_n}
N 1080 -10 1400 -10 {lab=slow_n}
N 1400 -10 1720 -10 {lab=slow_n}
N 540 -150 820 -150 {lab=ib1}
N 820 -150 1140 -150 {lab=ib1}
N 1140 -150 1460 -150 {lab=ib1}
N 1460 -150 1780 -150 {lab=ib1}
N 820 -470 820 -500 {lab=sense}
N 820 -440 930 -440 {lab=sense}
N 930 -440 930 -500 {lab=sense}
N 780 -440 760 -440 {lab=vin}
N 760 -440 760 -380 {lab=vin}
N 820 -410 820 -330 {lab=da}
N 820 -230 820 -150 {lab=ib1}
N 820 -260 930 -260 {lab=vssa}
N 780 -260 760 -260 {lab=vdda}
N 1140 -470 1140 -500 {lab=sense}
N 1140 -440 1250 -440 {lab=sense}
N 1250 -440 1250 -500 {lab=sense}
N 1100 -440 1080 -440 {lab=vin}
N 1080 -440 1080 -380 {lab=vin}
N 1140 -410 1140 -330 {lab=db}
N 1140 -230 1140 -150 {lab=ib1}
N 1140 -260 1250 -260 {lab=vssa}
N 1100 -260 1080 -260 {lab=slow_n}
N 1080 -260 1080 -10 {lab=slow_n}
N 1460 -470 1460 -500 {lab=sense}
N 1460 -440 1570 -440 {lab=sense}
N 1570 -440 1570 -500 {lab=sense}
N 1420 -440 1400 -440 {lab=vin}
N 1400 -440 1400 -380 {lab=vin}
N 1460 -410 1460 -330 {lab=dc}
N 1460 -230 1460 -150 {lab=ib1}
N 1460 -260 1570 -260 {lab=vssa}
N 1420 -260 1400 -260 {lab=slow_n}
N 1400 -260 1400 -10 {lab=slow_n}
N 1780 -470 1780 -500 {lab=sense}
N 1780 -440 1890 -440 {lab=sense}
N 1890 -440 1890 -500 {lab=sense}
N 1740 -440 1720 -440 {lab=vin}
N 1720 -440 1720 -380 {lab=vin}
N 1780 -410 1780 -330 {lab=dd}
N 1780 -230 1780 -150 {lab=ib1}
N 1780 -260 1890 -260 {lab=vssa}
N 1740 -260 1720 -260 {lab=slow_n}
N 1720 -260 1720 -10 {lab=slow_n}
N 0 -10 160 -10 {lab=slow}
N 180 -60 160 -60 {lab=slow}
N 160 -60 160 -10 {lab=slow}
N 160 -10 160 40 {lab=slow}
N 160 40 180 40 {lab=slow}
N 220 -30 220 -10 {lab=slow_n}
N 220 -10 220 10 {lab=slow_n}
N 220 -90 220 -110 {lab=vdda}
N 0 100 220 100 {lab=vssa}
N 220 70 220 100 {lab=vssa}
N 220 -60 330 -60 {lab=vdda}
N 220 40 330 40 {lab=vssa}
N 880 -680 920 -680 {lab=zc}
N 600 -10 1080 -10 {lab=slow_n}
N 820 -330 820 -290 {lab=da}
N 1140 -330 1140 -290 {lab=db}
N 1460 -330 1460 -290 {lab=dc}
N 1780 -330 1780 -290 {lab=dd}
C {lab_pin.sym} 300 -955 0 1 {name=l1 lab=off}
C {lab_pin.sym} 220 -850 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} 330 -1010 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 330 -900 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 690 -920 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 650 -260 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 1910 -1000 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 780 -730 0 0 {name=l8 lab=vssa}
C {lab_wire.sym} 880 -680 0 0 {name=l9 lab=zc}
C {lab_pin.sym} 1940 -545 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 2080 -545 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 2180 -570 0 0 {name=l12 lab=off}
C {lab_pin.sym} 2240 -525 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 2330 -570 0 1 {name=l14 lab=vssa}
C {lab_wire.sym} 820 -330 0 0 {name=l15 lab=da}
C {lab_pin.sym} 930 -260 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 760 -260 0 0 {name=l17 lab=vdda}
C {lab_wire.sym} 1140 -330 0 0 {name=l18 lab=db}
C {lab_pin.sym} 1250 -260 0 1 {name=l19 lab=vssa}
C {lab_wire.sym} 1460 -330 0 0 {name=l20 lab=dc}
C {lab_pin.sym} 1570 -260 0 1 {name=l21 lab=vssa}
C {lab_wire.sym} 1780 -330 0 0 {name=l22 lab=dd}
C {lab_pin.sym} 1890 -260 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 220 -110 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 330 -60 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 330 40 0 1 {name=l26 lab=vssa}
C {lab_wire.sym} 600 -10 0 0 {name=l27 lab=slow_n}
