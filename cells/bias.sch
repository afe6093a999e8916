v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1140 0 1 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vssa sim_pinnumber=2}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} 0 -900 0 0 {name=p4 lab=vin sim_pinnumber=4}
C {ipin.sym} 0 -600 0 0 {name=p5 lab=slow sim_pinnumber=5}
C {iopin.sym} 6040 -620 0 0 {name=p6 lab=ib1 sim_pinnumber=6}
C {iopin.sym} 6040 -660 0 0 {name=p7 lab=ib2 sim_pinnumber=7}
C {opin.sym} 6040 -720 0 0 {name=p8 lab=vb sim_pinnumber=8}
C {opin.sym} 6040 -350 0 0 {name=p9 lab=on sim_pinnumber=9}
C {opin.sym} 6040 -560 0 0 {name=p10 lab=bleed sim_pinnumber=10}
T {Bias mirror} 0 -1360 0 0 0.5 0.5 {}
T {40 uA in, Ib1 = 200 uA, Ib2 = 125 uA, a quarter of each in slow mode} 0 -1290 0 0 0.3 0.3 {}
T {on is high while ibias flows and powers the follower down when ibias is removed} 0 -1250 0 0 0.3 0.3 {}
T {mode inverter} 20 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -540 0 0 {name=MIS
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
T {mode inverter, minimum} 20 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -660 0 0 {name=MISP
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
T {mode inverter, 2x for
balanced edges} 20 -780 0 0 0.2 0.2 {}
T {reference and Ib1 units} 560 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -300 0 1 {name=MN0
W=16
L=2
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
T {40 uA reference diode,
L = 2 um for flicker noise} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN1A
W=20
L=2
nf=5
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
T {Ib1 unit, 5/4 of the
reference = 50 uA
(gain 5 for four)} 635 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MW1A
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
T {unit switch, about 5 mV
drop, always on to match} 635 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MN1B
W=20
L=2
nf=5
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
T {Ib1 unit, 5/4 of the
reference = 50 uA
(gain 5 for four)} 895 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -180 0 0 {name=MW1B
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
T {unit switch, about 5 mV
drop, off in slow mode} 895 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 0 {name=MN1C
W=20
L=2
nf=5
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
T {Ib1 unit, 5/4 of the
reference = 50 uA
(gain 5 for four)} 1155 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=MW1C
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
T {unit switch, about 5 mV
drop, off in slow mode} 1155 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -300 0 0 {name=MN1D
W=20
L=2
nf=5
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
T {Ib1 unit, 5/4 of the
reference = 50 uA
(gain 5 for four)} 1415 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 0 {name=MW1D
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
T {unit switch, about 5 mV
drop, off in slow mode} 1415 -142 0 0 0.2 0.2 {}
T {ff feed, diodes and Ib2 units} 1560 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -800 0 0 {name=CF model=cap_mim_m3_1 W=30 L=60 MF=1 spiceprefix=X}
T {CF's current into ff moves
Ib2 by twice as much,
which carries the Miller
current} 1360 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -860 0 0 {name=MPFA
W=7.5
L=0.5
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
T {ff diode unit, 15 uA,
same L as the Ib2 units
to match them} 1815 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -1000 0 0 {name=MVFA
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
always on to match} 1815 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MN4A
W=6
L=2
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
T {ff feed unit, 6/16 of the
reference = 15 uA} 1815 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -180 0 0 {name=MW4A
W=5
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
T {feed switch, half an Ib1
switch, always on to match} 1815 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -860 0 0 {name=MPFB
W=7.5
L=0.5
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
T {ff diode unit, 15 uA,
same L as the Ib2 units
to match them} 2075 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -1000 0 0 {name=MVFB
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 2075 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -300 0 0 {name=MN4B
W=6
L=2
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
T {ff feed unit, 6/16 of the
reference = 15 uA} 2075 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -180 0 0 {name=MW4B
W=5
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
T {feed switch, half an Ib1
switch, off in slow mode} 2075 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -860 0 0 {name=MPFC
W=7.5
L=0.5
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
T {ff diode unit, 15 uA,
same L as the Ib2 units
to match them} 2335 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=MVFC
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 2335 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MN4C
W=6
L=2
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
T {ff feed unit, 6/16 of the
reference = 15 uA} 2335 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=MW4C
W=5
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
T {feed switch, half an Ib1
switch, off in slow mode} 2335 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -860 0 0 {name=MPFD
W=7.5
L=0.5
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
T {ff diode unit, 15 uA,
same L as the Ib2 units
to match them} 2595 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -1000 0 0 {name=MVFD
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 2595 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -300 0 0 {name=MN4D
W=6
L=2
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
T {ff feed unit, 6/16 of the
reference = 15 uA} 2595 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -180 0 0 {name=MW4D
W=5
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
T {feed switch, half an Ib1
switch, off in slow mode} 2595 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -860 0 0 {name=MP2A
W=13.5
L=0.5
nf=2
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
T {Ib2 unit, 30 uA, L = 0.5 um
to keep the ff pole far
above the band} 2995 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -1000 0 0 {name=MV2A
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
always on to match} 2995 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -860 0 0 {name=MP2B
W=13.5
L=0.5
nf=2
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
T {Ib2 unit, 30 uA, L = 0.5 um
to keep the ff pole far
above the band} 3255 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -1000 0 0 {name=MV2B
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 3255 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -860 0 0 {name=MP2C
W=13.5
L=0.5
nf=2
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
T {Ib2 unit, 30 uA, L = 0.5 um
to keep the ff pole far
above the band} 3515 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -1000 0 0 {name=MV2C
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 3515 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -860 0 0 {name=MP2D
W=13.5
L=0.5
nf=2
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
T {Ib2 unit, 30 uA, L = 0.5 um
to keep the ff pole far
above the band} 3775 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -1000 0 0 {name=MV2D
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
model=pfet_01v8
spiceprefix=X
}
T {unit switch,
off in slow mode} 3775 -962 0 0 0.2 0.2 {}
T {Z clamp} 3940 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 -600 0 1 {name=MZC
W=100
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Z clamp, lvt like MPC,
wide to sink all of Ib2
once Z passes zr} 4075 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -1000 0 0 {name=MPR
W=100
L=0.5
nf=20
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
T {replica of M2 at a lower
current density, zr sits
130 to 170 mV above Z} 4275 -962 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -860 0 0 {name=MPC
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {level shift, lvt so the
chain fits at 1.62 V, its
VSG matches MZC's onset} 4275 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -300 0 0 {name=MNC
W=0.42
L=2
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
T {clamp bias, about 1 uA
from the reference} 4275 -262 0 0 0.2 0.2 {}
T {pgate and vb} 4480 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4540 -860 0 0 {name=MP0
W=80
L=2
nf=8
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
T {PMOS diode, 20 uA,
MP3 mirrors half of it} 4575 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -300 0 0 {name=MN2
W=8
L=2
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
T {half a reference:
20 uA into the
PMOS diode} 4575 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -860 0 0 {name=MP3
W=40
L=2
nf=4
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
T {10 uA into the cascode
bias diode} 4835 -822 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -600 0 0 {name=MNB
W=1
L=3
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
T {narrow diode: Vb = Vgs(M3)
+ 0.3 V, so Y sits near 0.35 V} 4835 -562 0 0 0.2 0.2 {}
T {slow-mode bleeder} 5020 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -300 0 0 {name=MBL
W=6
L=3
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
T {bleeder, 60 uA in slow mode
only, raises M2's
transconductance} 5135 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -180 0 0 {name=MWB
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
T {bleeder switch, on in slow
mode, sized like the Ib1
switches} 5135 -142 0 0 0.2 0.2 {}
T {ibias detector} 5320 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5380 -300 0 0 {name=MND
W=4
L=2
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
T {detector: one finger of
the reference, 10 uA
when ibias flows} 5430 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5380 -400 0 0 {name=MPU
W=0.42
L=10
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
T {weak pull-up, about 1 uA, so the
detector trips at 3 to 7 uA of ibias} 5430 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5640 -300 0 0 {name=MIO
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
T {detector inverter,
minimum} 5850 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5640 -400 0 0 {name=MIOP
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
T {detector inverter,
2x for balanced edges} 5850 -415 0 0 0.2 0.2 {}
N 0 -600 80 -600 {lab=slow}
N 100 -660 80 -660 {lab=slow}
N 80 -660 80 -600 {lab=slow}
N 80 -600 80 -540 {lab=slow}
N 80 -540 100 -540 {lab=slow}
N 140 -630 140 -600 {lab=slow_n}
N 140 -600 140 -570 {lab=slow_n}
N 140 -600 200 -600 {lab=slow_n}
N 140 -690 140 -710 {lab=vdda}
N 140 -510 140 -490 {lab=vssa}
N 140 -660 250 -660 {lab=vdda}
N 140 -540 250 -540 {lab=vssa}
N 200 -330 200 -360 {lab=ibias}
N 240 -300 270 -300 {lab=ibias}
N 270 -300 270 -360 {lab=ibias}
N 200 -300 90 -300 {lab=vssa}
N 620 -330 620 -540 {lab=ib1}
N 580 -300 560 -300 {lab=ibias}
N 560 -300 560 -360 {lab=ibias}
N 620 -270 620 -240 {lab=nsA}
N 620 -240 620 -210 {lab=nsA}
N 580 -180 560 -180 {lab=vdda}
N 620 -300 730 -300 {lab=vssa}
N 620 -180 730 -180 {lab=vssa}
N 880 -330 880 -540 {lab=ib1}
N 840 -300 820 -300 {lab=ibias}
N 820 -300 820 -360 {lab=ibias}
N 880 -270 880 -240 {lab=nsB}
N 880 -240 880 -210 {lab=nsB}
N 840 -180 820 -180 {lab=slow_n}
N 820 -180 820 -90 {lab=slow_n}
N 880 -300 990 -300 {lab=vssa}
N 880 -180 990 -180 {lab=vssa}
N 1140 -330 1140 -540 {lab=ib1}
N 1100 -300 1080 -300 {lab=ibias}
N 1080 -300 1080 -360 {lab=ibias}
N 1140 -270 1140 -240 {lab=nsC}
N 1140 -240 1140 -210 {lab=nsC}
N 1100 -180 1080 -180 {lab=slow_n}
N 1080 -180 1080 -90 {lab=slow_n}
N 1140 -300 1250 -300 {lab=vssa}
N 1140 -180 1250 -180 {lab=vssa}
N 1400 -330 1400 -540 {lab=ib1}
N 1360 -300 1340 -300 {lab=ibias}
N 1340 -300 1340 -360 {lab=ibias}
N 1400 -270 1400 -240 {lab=nsD}
N 1400 -240 1400 -210 {lab=nsD}
N 1360 -180 1340 -180 {lab=slow_n}
N 1340 -180 1340 -90 {lab=slow_n}
N 1400 -300 1510 -300 {lab=vssa}
N 1400 -180 1510 -180 {lab=vssa}
N 620 -540 880 -540 {lab=ib1}
N 880 -540 1140 -540 {lab=ib1}
N 1140 -540 1400 -540 {lab=ib1}
N 1400 -540 1480 -540 {lab=ib1}
N 820 -90 1080 -90 {lab=slow_n}
N 1080 -90 1340 -90 {lab=slow_n}
N 0 -900 1620 -900 {lab=vin}
N 1620 -900 1620 -830 {lab=vin}
N 1620 -770 1620 -640 {lab=ff}
N 1800 -970 1800 -930 {lab=pfA}
N 1800 -930 1800 -890 {lab=pfA}
N 1760 -860 1740 -860 {lab=ff}
N 1740 -860 1740 -780 {lab=ff}
N 1740 -780 1800 -780 {lab=ff}
N 1800 -830 1800 -780 {lab=ff}
N 1800 -780 1800 -640 {lab=ff}
N 1800 -330 1800 -640 {lab=ff}
N 1760 -300 1740 -300 {lab=ibias}
N 1740 -300 1740 -360 {lab=ibias}
N 1800 -270 1800 -240 {lab=nfA}
N 1800 -240 1800 -210 {lab=nfA}
N 1760 -1000 1740 -1000 {lab=vssa}
N 1760 -180 1740 -180 {lab=vdda}
N 1800 -860 1910 -860 {lab=vdda}
N 1800 -1000 1910 -1000 {lab=vdda}
N 1800 -300 1910 -300 {lab=vssa}
N 1800 -180 1910 -180 {lab=vssa}
N 2060 -970 2060 -930 {lab=pfB}
N 2060 -930 2060 -890 {lab=pfB}
N 2020 -860 2000 -860 {lab=ff}
N 2000 -860 2000 -780 {lab=ff}
N 2000 -780 2060 -780 {lab=ff}
N 2060 -830 2060 -780 {lab=ff}
N 2060 -780 2060 -640 {lab=ff}
N 2060 -330 2060 -640 {lab=ff}
N 2020 -300 2000 -300 {lab=ibias}
N 2000 -300 2000 -360 {lab=ibias}
N 2060 -270 2060 -240 {lab=nfB}
N 2060 -240 2060 -210 {lab=nfB}
N 2020 -1000 2000 -1000 {lab=slow}
N 2000 -1000 2000 -1090 {lab=slow}
N 2020 -180 2000 -180 {lab=slow_n}
N 2000 -180 2000 -90 {lab=slow_n}
N 2060 -860 2170 -860 {lab=vdda}
N 2060 -1000 2170 -1000 {lab=vdda}
N 2060 -300 2170 -300 {lab=vssa}
N 2060 -180 2170 -180 {lab=vssa}
N 2320 -970 2320 -930 {lab=pfC}
N 2320 -930 2320 -890 {lab=pfC}
N 2280 -860 2260 -860 {lab=ff}
N 2260 -860 2260 -780 {lab=ff}
N 2260 -780 2320 -780 {lab=ff}
N 2320 -830 2320 -780 {lab=ff}
N 2320 -780 2320 -640 {lab=ff}
N 2320 -330 2320 -640 {lab=ff}
N 2280 -300 2260 -300 {lab=ibias}
N 2260 -300 2260 -360 {lab=ibias}
N 2320 -270 2320 -240 {lab=nfC}
N 2320 -240 2320 -210 {lab=nfC}
N 2280 -1000 2260 -1000 {lab=slow}
N 2260 -1000 2260 -1090 {lab=slow}
N 2280 -180 2260 -180 {lab=slow_n}
N 2260 -180 2260 -90 {lab=slow_n}
N 2320 -860 2430 -860 {lab=vdda}
N 2320 -1000 2430 -1000 {lab=vdda}
N 2320 -300 2430 -300 {lab=vssa}
N 2320 -180 2430 -180 {lab=vssa}
N 2580 -970 2580 -930 {lab=pfD}
N 2580 -930 2580 -890 {lab=pfD}
N 2540 -860 2520 -860 {lab=ff}
N 2520 -860 2520 -780 {lab=ff}
N 2520 -780 2580 -780 {lab=ff}
N 2580 -830 2580 -780 {lab=ff}
N 2580 -780 2580 -640 {lab=ff}
N 2580 -330 2580 -640 {lab=ff}
N 2540 -300 2520 -300 {lab=ibias}
N 2520 -300 2520 -360 {lab=ibias}
N 2580 -270 2580 -240 {lab=nfD}
N 2580 -240 2580 -210 {lab=nfD}
N 2540 -1000 2520 -1000 {lab=slow}
N 2520 -1000 2520 -1090 {lab=slow}
N 2540 -180 2520 -180 {lab=slow_n}
N 2520 -180 2520 -90 {lab=slow_n}
N 2580 -860 2690 -860 {lab=vdda}
N 2580 -1000 2690 -1000 {lab=vdda}
N 2580 -300 2690 -300 {lab=vssa}
N 2580 -180 2690 -180 {lab=vssa}
N 1960 -90 2000 -90 {lab=slow_n}
N 2000 -90 2260 -90 {lab=slow_n}
N 2260 -90 2520 -90 {lab=slow_n}
N 2980 -970 2980 -930 {lab=psA}
N 2980 -930 2980 -890 {lab=psA}
N 2940 -860 2920 -860 {lab=ff}
N 2920 -860 2920 -640 {lab=ff}
N 2980 -830 2980 -700 {lab=ib2}
N 2940 -1000 2920 -1000 {lab=vssa}
N 2980 -860 3090 -860 {lab=vdda}
N 2980 -1000 3090 -1000 {lab=vdda}
N 3240 -970 3240 -930 {lab=psB}
N 3240 -930 3240 -890 {lab=psB}
N 3200 -860 3180 -860 {lab=ff}
N 3180 -860 3180 -640 {lab=ff}
N 3240 -830 3240 -700 {lab=ib2}
N 3200 -1000 3180 -1000 {lab=slow}
N 3180 -1000 3180 -1090 {lab=slow}
N 3240 -860 3350 -860 {lab=vdda}
N 3240 -1000 3350 -1000 {lab=vdda}
N 3500 -970 3500 -930 {lab=psC}
N 3500 -930 3500 -890 {lab=psC}
N 3460 -860 3440 -860 {lab=ff}
N 3440 -860 3440 -640 {lab=ff}
N 3500 -830 3500 -700 {lab=ib2}
N 3460 -1000 3440 -1000 {lab=slow}
N 3440 -1000 3440 -1090 {lab=slow}
N 3500 -860 3610 -860 {lab=vdda}
N 3500 -1000 3610 -1000 {lab=vdda}
N 3760 -970 3760 -930 {lab=psD}
N 3760 -930 3760 -890 {lab=psD}
N 3720 -860 3700 -860 {lab=ff}
N 3700 -860 3700 -640 {lab=ff}
N 3760 -830 3760 -700 {lab=ib2}
N 3720 -1000 3700 -1000 {lab=slow}
N 3700 -1000 3700 -1090 {lab=slow}
N 3760 -860 3870 -860 {lab=vdda}
N 3760 -1000 3870 -1000 {lab=vdda}
N 1960 -1090 2000 -1090 {lab=slow}
N 2000 -1090 2260 -1090 {lab=slow}
N 2260 -1090 2520 -1090 {lab=slow}
N 2520 -1090 3180 -1090 {lab=slow}
N 3180 -1090 3440 -1090 {lab=slow}
N 3440 -1090 3700 -1090 {lab=slow}
N 1620 -640 1700 -640 {lab=ff}
N 1700 -640 1800 -640 {lab=ff}
N 1800 -640 2060 -640 {lab=ff}
N 2060 -640 2320 -640 {lab=ff}
N 2320 -640 2580 -640 {lab=ff}
N 2580 -640 2920 -640 {lab=ff}
N 2920 -640 3180 -640 {lab=ff}
N 3180 -640 3440 -640 {lab=ff}
N 3440 -640 3700 -640 {lab=ff}
N 2980 -700 3240 -700 {lab=ib2}
N 3240 -700 3500 -700 {lab=ib2}
N 3500 -700 3760 -700 {lab=ib2}
N 3760 -700 4020 -700 {lab=ib2}
N 4020 -700 4020 -630 {lab=ib2}
N 4020 -700 4100 -700 {lab=ib2}
N 4020 -600 3910 -600 {lab=vdda}
N 4220 -1000 4200 -1000 {lab=zr}
N 4200 -1000 4200 -930 {lab=zr}
N 4200 -930 4260 -930 {lab=zr}
N 4260 -970 4260 -950 {lab=zr}
N 4260 -950 4260 -930 {lab=zr}
N 4260 -930 4260 -890 {lab=zr}
N 4220 -860 4200 -860 {lab=zg}
N 4200 -860 4200 -800 {lab=zg}
N 4200 -800 4260 -800 {lab=zg}
N 4260 -830 4260 -800 {lab=zg}
N 4260 -800 4260 -700 {lab=zg}
N 4260 -700 4260 -600 {lab=zg}
N 4260 -600 4260 -330 {lab=zg}
N 4060 -600 4260 -600 {lab=zg}
N 4220 -300 4200 -300 {lab=ibias}
N 4200 -300 4200 -360 {lab=ibias}
N 4260 -1000 4370 -1000 {lab=vdda}
N 4260 -860 4370 -860 {lab=vdda}
N 4260 -300 4370 -300 {lab=vssa}
N 4520 -860 4500 -860 {lab=pgate}
N 4500 -860 4500 -780 {lab=pgate}
N 4500 -780 4560 -780 {lab=pgate}
N 4560 -830 4560 -780 {lab=pgate}
N 4560 -780 4560 -760 {lab=pgate}
N 4560 -760 4560 -600 {lab=pgate}
N 4560 -600 4560 -330 {lab=pgate}
N 4520 -300 4500 -300 {lab=ibias}
N 4500 -300 4500 -360 {lab=ibias}
N 4560 -860 4670 -860 {lab=vdda}
N 4560 -300 4670 -300 {lab=vssa}
N 4780 -860 4760 -860 {lab=pgate}
N 4760 -860 4760 -760 {lab=pgate}
N 4760 -760 4560 -760 {lab=pgate}
N 4820 -830 4820 -720 {lab=vb}
N 4820 -720 4820 -680 {lab=vb}
N 4820 -680 4820 -630 {lab=vb}
N 4780 -600 4760 -600 {lab=vb}
N 4760 -600 4760 -680 {lab=vb}
N 4760 -680 4820 -680 {lab=vb}
N 4820 -860 4930 -860 {lab=vdda}
N 4820 -600 4930 -600 {lab=vssa}
N 5080 -300 5060 -300 {lab=vb}
N 5060 -300 5060 -720 {lab=vb}
N 4820 -720 5060 -720 {lab=vb}
N 5060 -720 6040 -720 {lab=vb}
N 5120 -330 5120 -560 {lab=bleed}
N 5120 -560 6040 -560 {lab=bleed}
N 5120 -270 5120 -240 {lab=nbl}
N 5120 -240 5120 -210 {lab=nbl}
N 5080 -180 5020 -180 {lab=slow}
N 5120 -300 5230 -300 {lab=vssa}
N 5120 -180 5230 -180 {lab=vssa}
N 5360 -300 5340 -300 {lab=ibias}
N 5340 -300 5340 -360 {lab=ibias}
N 5400 -370 5400 -350 {lab=absent}
N 5400 -350 5400 -330 {lab=absent}
N 5400 -350 5520 -350 {lab=absent}
N 5520 -350 5600 -350 {lab=absent}
N 5360 -400 5320 -400 {lab=vssa}
N 5400 -430 5400 -450 {lab=vdda}
N 5620 -400 5600 -400 {lab=absent}
N 5600 -400 5600 -350 {lab=absent}
N 5600 -350 5600 -300 {lab=absent}
N 5600 -300 5620 -300 {lab=absent}
N 5660 -370 5660 -350 {lab=on}
N 5660 -350 5660 -330 {lab=on}
N 5660 -350 6040 -350 {lab=on}
N 5660 -430 5660 -450 {lab=vdda}
N 5400 -300 5510 -300 {lab=vssa}
N 5400 -400 5510 -400 {lab=vdda}
N 5660 -300 5770 -300 {lab=vssa}
N 5660 -400 5770 -400 {lab=vdda}
N 1800 -1030 1800 -1140 {lab=vdda}
N 2060 -1030 2060 -1140 {lab=vdda}
N 2320 -1030 2320 -1140 {lab=vdda}
N 2580 -1030 2580 -1140 {lab=vdda}
N 2980 -1030 2980 -1140 {lab=vdda}
N 3240 -1030 3240 -1140 {lab=vdda}
N 3500 -1030 3500 -1140 {lab=vdda}
N 3760 -1030 3760 -1140 {lab=vdda}
N 4260 -1030 4260 -1140 {lab=vdda}
N 4560 -890 4560 -1140 {lab=vdda}
N 4820 -890 4820 -1140 {lab=vdda}
N 200 -270 200 0 {lab=vssa}
N 620 -150 620 0 {lab=vssa}
N 880 -150 880 0 {lab=vssa}
N 1140 -150 1140 0 {lab=vssa}
N 1400 -150 1400 0 {lab=vssa}
N 1800 -150 1800 0 {lab=vssa}
N 2060 -150 2060 0 {lab=vssa}
N 2320 -150 2320 0 {lab=vssa}
N 2580 -150 2580 0 {lab=vssa}
N 4020 -570 4020 0 {lab=vssa}
N 4260 -270 4260 0 {lab=vssa}
N 4560 -270 4560 0 {lab=vssa}
N 4820 -570 4820 0 {lab=vssa}
N 5120 -150 5120 0 {lab=vssa}
N 5400 -270 5400 0 {lab=vssa}
N 5660 -270 5660 0 {lab=vssa}
N 0 -1140 1800 -1140 {lab=vdda}
N 1800 -1140 2060 -1140 {lab=vdda}
N 2060 -1140 2320 -1140 {lab=vdda}
N 2320 -1140 2580 -1140 {lab=vdda}
N 2580 -1140 2980 -1140 {lab=vdda}
N 2980 -1140 3240 -1140 {lab=vdda}
N 3240 -1140 3500 -1140 {lab=vdda}
N 3500 -1140 3760 -1140 {lab=vdda}
N 3760 -1140 4260 -1140 {lab=vdda}
N 4260 -1140 4560 -1140 {lab=vdda}
N 4560 -1140 4820 -1140 {lab=vdda}
N 0 0 200 0 {lab=vssa}
N 200 0 620 0 {lab=vssa}
N 620 0 880 0 {lab=vssa}
N 880 0 1140 0 {lab=vssa}
N 1140 0 1400 0 {lab=vssa}
N 1400 0 1800 0 {lab=vssa}
N 1800 0 2060 0 {lab=vssa}
N 2060 0 2320 0 {lab=vssa}
N 2320 0 2580 0 {lab=vssa}
N 2580 0 4020 0 {lab=vssa}
N 4020 0 4260 0 {lab=vssa}
N 4260 0 4560 0 {lab=vssa}
N 4560 0 4820 0 {lab=vssa}
N 4820 0 5120 0 {lab=vssa}
N 5120 0 5400 0 {lab=vssa}
N 5400 0 5660 0 {lab=vssa}
N 0 -360 200 -360 {lab=ibias}
N 200 -360 270 -360 {lab=ibias}
N 270 -360 560 -360 {lab=ibias}
N 560 -360 820 -360 {lab=ibias}
N 820 -360 1080 -360 {lab=ibias}
N 1080 -360 1340 -360 {lab=ibias}
N 1340 -360 1740 -360 {lab=ibias}
N 1740 -360 2000 -360 {lab=ibias}
N 2000 -360 2260 -360 {lab=ibias}
N 2260 -360 2520 -360 {lab=ibias}
N 2520 -360 4200 -360 {lab=ibias}
N 4200 -360 4500 -360 {lab=ibias}
N 4500 -360 5340 -360 {lab=ibias}
C {lab_pin.sym} 200 -600 0 1 {name=l1 lab=slow_n}
C {lab_pin.sym} 140 -710 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 140 -490 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 250 -660 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 250 -540 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 90 -300 0 0 {name=l6 lab=vssa}
C {lab_wire.sym} 620 -240 0 0 {name=l7 lab=nsA}
C {lab_pin.sym} 560 -180 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 730 -300 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 730 -180 0 1 {name=l10 lab=vssa}
C {lab_wire.sym} 880 -240 0 0 {name=l11 lab=nsB}
C {lab_pin.sym} 990 -300 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 990 -180 0 1 {name=l13 lab=vssa}
C {lab_wire.sym} 1140 -240 0 0 {name=l14 lab=nsC}
C {lab_pin.sym} 1250 -300 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1250 -180 0 1 {name=l16 lab=vssa}
C {lab_wire.sym} 1400 -240 0 0 {name=l17 lab=nsD}
C {lab_pin.sym} 1510 -300 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 1510 -180 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1480 -540 0 1 {name=l20 lab=ib1}
C {lab_pin.sym} 820 -90 0 0 {name=l21 lab=slow_n}
C {lab_wire.sym} 1800 -930 0 0 {name=l22 lab=pfA}
C {lab_wire.sym} 1800 -240 0 0 {name=l23 lab=nfA}
C {lab_pin.sym} 1740 -1000 0 0 {name=l24 lab=vssa}
C {lab_pin.sym} 1740 -180 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1910 -860 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1910 -1000 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1910 -300 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 1910 -180 0 1 {name=l29 lab=vssa}
C {lab_wire.sym} 2060 -930 0 0 {name=l30 lab=pfB}
C {lab_wire.sym} 2060 -240 0 0 {name=l31 lab=nfB}
C {lab_pin.sym} 2170 -860 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 2170 -1000 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 2170 -300 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 2170 -180 0 1 {name=l35 lab=vssa}
C {lab_wire.sym} 2320 -930 0 0 {name=l36 lab=pfC}
C {lab_wire.sym} 2320 -240 0 0 {name=l37 lab=nfC}
C {lab_pin.sym} 2430 -860 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 2430 -1000 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 2430 -300 0 1 {name=l40 lab=vssa}
C {lab_pin.sym} 2430 -180 0 1 {name=l41 lab=vssa}
C {lab_wire.sym} 2580 -930 0 0 {name=l42 lab=pfD}
C {lab_wire.sym} 2580 -240 0 0 {name=l43 lab=nfD}
C {lab_pin.sym} 2690 -860 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 2690 -1000 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 2690 -300 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 2690 -180 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1960 -90 0 0 {name=l48 lab=slow_n}
C {lab_wire.sym} 2980 -930 0 0 {name=l49 lab=psA}
C {lab_pin.sym} 2920 -1000 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 3090 -860 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 3090 -1000 0 1 {name=l52 lab=vdda}
C {lab_wire.sym} 3240 -930 0 0 {name=l53 lab=psB}
C {lab_pin.sym} 3350 -860 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 3350 -1000 0 1 {name=l55 lab=vdda}
C {lab_wire.sym} 3500 -930 0 0 {name=l56 lab=psC}
C {lab_pin.sym} 3610 -860 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 3610 -1000 0 1 {name=l58 lab=vdda}
C {lab_wire.sym} 3760 -930 0 0 {name=l59 lab=psD}
C {lab_pin.sym} 3870 -860 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 3870 -1000 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1960 -1090 0 0 {name=l62 lab=slow}
C {lab_wire.sym} 1700 -640 0 0 {name=l63 lab=ff}
C {lab_pin.sym} 4100 -700 0 1 {name=l64 lab=ib2}
C {lab_pin.sym} 3910 -600 0 0 {name=l65 lab=vdda}
C {lab_wire.sym} 4260 -950 0 0 {name=l66 lab=zr}
C {lab_wire.sym} 4260 -700 0 0 {name=l67 lab=zg}
C {lab_pin.sym} 4370 -1000 0 1 {name=l68 lab=vdda}
C {lab_pin.sym} 4370 -860 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 4370 -300 0 1 {name=l70 lab=vssa}
C {lab_wire.sym} 4560 -600 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 4670 -860 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 4670 -300 0 1 {name=l73 lab=vssa}
C {lab_pin.sym} 4930 -860 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 4930 -600 0 1 {name=l75 lab=vssa}
C {lab_wire.sym} 5120 -240 0 0 {name=l76 lab=nbl}
C {lab_pin.sym} 5020 -180 0 0 {name=l77 lab=slow}
C {lab_pin.sym} 5230 -300 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 5230 -180 0 1 {name=l79 lab=vssa}
C {lab_wire.sym} 5520 -350 0 0 {name=l80 lab=absent}
C {lab_pin.sym} 5320 -400 0 0 {name=l81 lab=vssa}
C {lab_pin.sym} 5400 -450 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 5660 -450 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 5510 -300 0 1 {name=l84 lab=vssa}
C {lab_pin.sym} 5510 -400 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 5770 -300 0 1 {name=l86 lab=vssa}
C {lab_pin.sym} 5770 -400 0 1 {name=l87 lab=vdda}
