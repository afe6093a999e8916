v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1140 0 1 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vssa sim_pinnumber=2}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=slow sim_pinnumber=4}
C {iopin.sym} 2300 -540 0 0 {name=p5 lab=ib1 sim_pinnumber=5}
C {iopin.sym} 2300 -580 0 0 {name=p6 lab=ib2 sim_pinnumber=6}
C {opin.sym} 2300 -720 0 0 {name=p7 lab=vb sim_pinnumber=7}
C {opin.sym} 2300 -350 0 0 {name=p8 lab=on sim_pinnumber=8}
T {Bias mirror} 0 -1360 0 0 0.5 0.5 {}
T {40 uA in, Ib1 = 120 uA, Ib2 = 40 uA, a quarter of each in slow mode} 0 -1290 0 0 0.3 0.3 {}
T {on is high while ibias flows and powers the follower down when ibias is removed} 0 -1250 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MN2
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
PMOS diode} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -860 0 1 {name=MP0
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
T {PMOS diode, 20 uA, wide
for low Vdsat of the
Ib2 units} 20 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN1A
W=12
L=2
nf=3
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
T {Ib1 unit, 3/4 of the
reference = 30 uA
(gain 3 for four)} 635 -262 0 0 0.2 0.2 {}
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
T {unit switch, 3 mV drop,
always on to match} 635 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MN1B
W=12
L=2
nf=3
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
T {Ib1 unit, 3/4 of the
reference = 30 uA
(gain 3 for four)} 895 -262 0 0 0.2 0.2 {}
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
T {unit switch, 3 mV drop,
off in slow mode} 895 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 0 {name=MN1C
W=12
L=2
nf=3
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
T {Ib1 unit, 3/4 of the
reference = 30 uA
(gain 3 for four)} 1155 -262 0 0 0.2 0.2 {}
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
T {unit switch, 3 mV drop,
off in slow mode} 1155 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -300 0 0 {name=MN1D
W=12
L=2
nf=3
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
T {Ib1 unit, 3/4 of the
reference = 30 uA
(gain 3 for four)} 1415 -262 0 0 0.2 0.2 {}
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
T {unit switch, 3 mV drop,
off in slow mode} 1415 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -860 0 0 {name=MP2A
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
T {Ib2 unit, half the
diode = 10 uA, low Vdsat
for the fast_hot Z level} 715 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -1000 0 0 {name=MV2A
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
always on to match} 715 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -860 0 0 {name=MP2B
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
T {Ib2 unit, half the
diode = 10 uA, low Vdsat
for the fast_hot Z level} 975 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1000 0 0 {name=MV2B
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
off in slow mode} 975 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -860 0 0 {name=MP2C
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
T {Ib2 unit, half the
diode = 10 uA, low Vdsat
for the fast_hot Z level} 1235 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MV2C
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
off in slow mode} 1235 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -860 0 0 {name=MP2D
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
T {Ib2 unit, half the
diode = 10 uA, low Vdsat
for the fast_hot Z level} 1495 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1000 0 0 {name=MV2D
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
off in slow mode} 1495 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -860 0 0 {name=MP3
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
bias diode} 1760 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -660 0 0 {name=MNB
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
+ 0.3 V, so Y sits near 0.35 V} 2080 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -300 0 0 {name=MND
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
when ibias flows} 1690 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -400 0 0 {name=MPU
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
detector trips at 3 to 7 uA of ibias} 1690 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MIO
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
minimum} 2110 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MIOP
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
2x for balanced edges} 2110 -415 0 0 0.2 0.2 {}
N 0 -1140 340 -1140 {lab=vdda}
N 340 -1140 700 -1140 {lab=vdda}
N 700 -1140 960 -1140 {lab=vdda}
N 960 -1140 1220 -1140 {lab=vdda}
N 1220 -1140 1480 -1140 {lab=vdda}
N 1480 -1140 1740 -1140 {lab=vdda}
N 0 0 200 0 {lab=vssa}
N 200 0 340 0 {lab=vssa}
N 340 0 620 0 {lab=vssa}
N 620 0 880 0 {lab=vssa}
N 880 0 1140 0 {lab=vssa}
N 1140 0 1400 0 {lab=vssa}
N 1400 0 1660 0 {lab=vssa}
N 1660 0 1920 0 {lab=vssa}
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
N 0 -360 200 -360 {lab=ibias}
N 200 -360 270 -360 {lab=ibias}
N 270 -360 560 -360 {lab=ibias}
N 560 -360 820 -360 {lab=ibias}
N 820 -360 1080 -360 {lab=ibias}
N 1080 -360 1340 -360 {lab=ibias}
N 1340 -360 1600 -360 {lab=ibias}
N 200 -330 200 -360 {lab=ibias}
N 240 -300 270 -300 {lab=ibias}
N 270 -300 300 -300 {lab=ibias}
N 270 -300 270 -360 {lab=ibias}
N 200 -270 200 0 {lab=vssa}
N 340 -270 340 0 {lab=vssa}
N 200 -300 90 -300 {lab=vssa}
N 340 -300 450 -300 {lab=vssa}
N 340 -330 340 -760 {lab=pgate}
N 340 -760 340 -830 {lab=pgate}
N 340 -760 400 -760 {lab=pgate}
N 400 -760 520 -760 {lab=pgate}
N 640 -760 900 -760 {lab=pgate}
N 900 -760 1160 -760 {lab=pgate}
N 1160 -760 1420 -760 {lab=pgate}
N 1420 -760 1680 -760 {lab=pgate}
N 380 -860 400 -860 {lab=pgate}
N 400 -860 400 -760 {lab=pgate}
N 340 -890 340 -1140 {lab=vdda}
N 340 -860 230 -860 {lab=vdda}
N 700 -580 960 -580 {lab=ib2}
N 960 -580 1220 -580 {lab=ib2}
N 1220 -580 1480 -580 {lab=ib2}
N 1480 -580 2300 -580 {lab=ib2}
N 900 -1090 1160 -1090 {lab=slow}
N 1160 -1090 1420 -1090 {lab=slow}
N 700 -1030 700 -1140 {lab=vdda}
N 700 -970 700 -920 {lab=psa}
N 700 -830 700 -580 {lab=ib2}
N 660 -860 640 -860 {lab=pgate}
N 640 -860 640 -760 {lab=pgate}
N 660 -1000 640 -1000 {lab=vssa}
N 700 -1000 810 -1000 {lab=vdda}
N 700 -860 810 -860 {lab=vdda}
N 960 -1030 960 -1140 {lab=vdda}
N 960 -970 960 -920 {lab=psb}
N 960 -830 960 -580 {lab=ib2}
N 920 -860 900 -860 {lab=pgate}
N 900 -860 900 -760 {lab=pgate}
N 920 -1000 900 -1000 {lab=slow}
N 900 -1000 900 -1090 {lab=slow}
N 960 -1000 1070 -1000 {lab=vdda}
N 960 -860 1070 -860 {lab=vdda}
N 1220 -1030 1220 -1140 {lab=vdda}
N 1220 -970 1220 -920 {lab=psc}
N 1220 -830 1220 -580 {lab=ib2}
N 1180 -860 1160 -860 {lab=pgate}
N 1160 -860 1160 -760 {lab=pgate}
N 1180 -1000 1160 -1000 {lab=slow}
N 1160 -1000 1160 -1090 {lab=slow}
N 1220 -1000 1330 -1000 {lab=vdda}
N 1220 -860 1330 -860 {lab=vdda}
N 1480 -1030 1480 -1140 {lab=vdda}
N 1480 -970 1480 -920 {lab=psd}
N 1480 -830 1480 -580 {lab=ib2}
N 1440 -860 1420 -860 {lab=pgate}
N 1420 -860 1420 -760 {lab=pgate}
N 1440 -1000 1420 -1000 {lab=slow}
N 1420 -1000 1420 -1090 {lab=slow}
N 1480 -1000 1590 -1000 {lab=vdda}
N 1480 -860 1590 -860 {lab=vdda}
N 1740 -890 1740 -1140 {lab=vdda}
N 1740 -830 1740 -720 {lab=vb}
N 1740 -720 1860 -720 {lab=vb}
N 1860 -720 1920 -720 {lab=vb}
N 1920 -720 2300 -720 {lab=vb}
N 1700 -860 1680 -860 {lab=pgate}
N 1680 -860 1680 -760 {lab=pgate}
N 1920 -690 1920 -720 {lab=vb}
N 1880 -660 1860 -660 {lab=vb}
N 1860 -660 1860 -720 {lab=vb}
N 1920 -630 1920 -615 {lab=vssa}
N 1740 -860 1850 -860 {lab=vdda}
N 1920 -660 2030 -660 {lab=vssa}
N 620 -540 880 -540 {lab=ib1}
N 880 -540 1140 -540 {lab=ib1}
N 1140 -540 1400 -540 {lab=ib1}
N 1400 -540 2300 -540 {lab=ib1}
N 820 -90 1080 -90 {lab=slow_n}
N 1080 -90 1340 -90 {lab=slow_n}
N 620 -330 620 -540 {lab=ib1}
N 580 -300 560 -300 {lab=ibias}
N 560 -300 560 -360 {lab=ibias}
N 620 -270 620 -240 {lab=nsa}
N 620 -150 620 0 {lab=vssa}
N 580 -180 560 -180 {lab=vdda}
N 620 -300 730 -300 {lab=vssa}
N 620 -180 730 -180 {lab=vssa}
N 880 -330 880 -540 {lab=ib1}
N 840 -300 820 -300 {lab=ibias}
N 820 -300 820 -360 {lab=ibias}
N 880 -270 880 -240 {lab=nsb}
N 880 -150 880 0 {lab=vssa}
N 840 -180 820 -180 {lab=slow_n}
N 820 -180 820 -90 {lab=slow_n}
N 880 -300 990 -300 {lab=vssa}
N 880 -180 990 -180 {lab=vssa}
N 1140 -330 1140 -540 {lab=ib1}
N 1100 -300 1080 -300 {lab=ibias}
N 1080 -300 1080 -360 {lab=ibias}
N 1140 -270 1140 -240 {lab=nsc}
N 1140 -150 1140 0 {lab=vssa}
N 1100 -180 1080 -180 {lab=slow_n}
N 1080 -180 1080 -90 {lab=slow_n}
N 1140 -300 1250 -300 {lab=vssa}
N 1140 -180 1250 -180 {lab=vssa}
N 1400 -330 1400 -540 {lab=ib1}
N 1360 -300 1340 -300 {lab=ibias}
N 1340 -300 1340 -360 {lab=ibias}
N 1400 -270 1400 -240 {lab=nsd}
N 1400 -150 1400 0 {lab=vssa}
N 1360 -180 1340 -180 {lab=slow_n}
N 1340 -180 1340 -90 {lab=slow_n}
N 1400 -300 1510 -300 {lab=vssa}
N 1400 -180 1510 -180 {lab=vssa}
N 1620 -300 1600 -300 {lab=ibias}
N 1600 -300 1600 -360 {lab=ibias}
N 1660 -270 1660 0 {lab=vssa}
N 1660 -370 1660 -350 {lab=absent}
N 1660 -350 1660 -330 {lab=absent}
N 1660 -350 1780 -350 {lab=absent}
N 1620 -400 1580 -400 {lab=vssa}
N 1660 -430 1660 -450 {lab=vdda}
N 1660 -300 1770 -300 {lab=vssa}
N 1660 -400 1770 -400 {lab=vdda}
N 1880 -400 1860 -400 {lab=absent}
N 1860 -400 1860 -350 {lab=absent}
N 1860 -350 1860 -300 {lab=absent}
N 1860 -300 1880 -300 {lab=absent}
N 1920 -370 1920 -350 {lab=on}
N 1920 -350 1920 -330 {lab=on}
N 1920 -350 2300 -350 {lab=on}
N 1920 -270 1920 0 {lab=vssa}
N 1920 -430 1920 -450 {lab=vdda}
N 1920 -300 2030 -300 {lab=vssa}
N 1920 -400 2030 -400 {lab=vdda}
N 520 -760 640 -760 {lab=pgate}
N 700 -920 700 -890 {lab=psa}
N 960 -920 960 -890 {lab=psb}
N 1220 -920 1220 -890 {lab=psc}
N 1480 -920 1480 -890 {lab=psd}
N 620 -240 620 -210 {lab=nsa}
N 880 -240 880 -210 {lab=nsb}
N 1140 -240 1140 -210 {lab=nsc}
N 1400 -240 1400 -210 {lab=nsd}
N 1780 -350 1860 -350 {lab=absent}
C {lab_pin.sym} 200 -600 0 1 {name=l1 lab=slow_n}
C {lab_pin.sym} 140 -710 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 140 -490 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 250 -660 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 250 -540 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 90 -300 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 450 -300 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 230 -860 0 0 {name=l8 lab=vdda}
C {lab_wire.sym} 520 -760 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 900 -1090 0 0 {name=l10 lab=slow}
C {lab_wire.sym} 700 -920 0 0 {name=l11 lab=psa}
C {lab_pin.sym} 640 -1000 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} 810 -1000 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 810 -860 0 1 {name=l14 lab=vdda}
C {lab_wire.sym} 960 -920 0 0 {name=l15 lab=psb}
C {lab_pin.sym} 1070 -1000 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 1070 -860 0 1 {name=l17 lab=vdda}
C {lab_wire.sym} 1220 -920 0 0 {name=l18 lab=psc}
C {lab_pin.sym} 1330 -1000 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1330 -860 0 1 {name=l20 lab=vdda}
C {lab_wire.sym} 1480 -920 0 0 {name=l21 lab=psd}
C {lab_pin.sym} 1590 -1000 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1590 -860 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1920 -615 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 1850 -860 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2030 -660 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 820 -90 0 0 {name=l27 lab=slow_n}
C {lab_wire.sym} 620 -240 0 0 {name=l28 lab=nsa}
C {lab_pin.sym} 560 -180 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 730 -300 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 730 -180 0 1 {name=l31 lab=vssa}
C {lab_wire.sym} 880 -240 0 0 {name=l32 lab=nsb}
C {lab_pin.sym} 990 -300 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 990 -180 0 1 {name=l34 lab=vssa}
C {lab_wire.sym} 1140 -240 0 0 {name=l35 lab=nsc}
C {lab_pin.sym} 1250 -300 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 1250 -180 0 1 {name=l37 lab=vssa}
C {lab_wire.sym} 1400 -240 0 0 {name=l38 lab=nsd}
C {lab_pin.sym} 1510 -300 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1510 -180 0 1 {name=l40 lab=vssa}
C {lab_wire.sym} 1780 -350 0 0 {name=l41 lab=absent}
C {lab_pin.sym} 1580 -400 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 1660 -450 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1770 -300 0 1 {name=l44 lab=vssa}
C {lab_pin.sym} 1770 -400 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1920 -450 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 2030 -300 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 2030 -400 0 1 {name=l48 lab=vdda}
