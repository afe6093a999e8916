v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=vssa sim_pinnumber=2}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=slow sim_pinnumber=4}
C {iopin.sym} -400 -1040 0 0 {name=p5 lab=ib1 sim_pinnumber=5}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=ib2 sim_pinnumber=6}
C {opin.sym} -400 -960 0 0 {name=p7 lab=vb sim_pinnumber=7}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=en sim_pinnumber=8}
C {ipin.sym} -400 -880 0 0 {name=p9 lab=run sim_pinnumber=9}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIS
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
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=slow_n}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=slow}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=vssa}
T {mode inverter, minimum} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MISP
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
C {lab_pin.sym} 520 30 0 1 {name=l1_D lab=slow_n}
C {lab_pin.sym} 480 0 0 0 {name=l1_G lab=slow}
C {lab_pin.sym} 520 -30 0 1 {name=l1_S lab=vdda}
C {lab_pin.sym} 520 0 0 1 {name=l1_B lab=vdda}
T {mode inverter, 2x for balanced edges} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN0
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
C {lab_pin.sym} 1020 -30 0 1 {name=l2_D lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l2_G lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l2_S lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l2_B lab=vssa}
T {40 uA reference diode, L = 2 um for flicker noise} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2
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
C {lab_pin.sym} 1520 -30 0 1 {name=l3_D lab=pgate}
C {lab_pin.sym} 1480 0 0 0 {name=l3_G lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l3_S lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l3_B lab=vssa}
T {half a reference: 20 uA into the PMOS diode} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP0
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
C {lab_pin.sym} 2020 30 0 1 {name=l4_D lab=pgate}
C {lab_pin.sym} 1980 0 0 0 {name=l4_G lab=pgate}
C {lab_pin.sym} 2020 -30 0 1 {name=l4_S lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l4_B lab=vdda}
T {PMOS diode, 20 uA, wide for low Vdsat of the Ib2 units} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN1A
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
C {lab_pin.sym} 2520 -30 0 1 {name=l5_D lab=ib1}
C {lab_pin.sym} 2480 0 0 0 {name=l5_G lab=ibias}
C {lab_pin.sym} 2520 30 0 1 {name=l5_S lab=nsa}
C {lab_pin.sym} 2520 0 0 1 {name=l5_B lab=vssa}
T {Ib1 unit, 3/4 of the reference = 30 uA (gain 3 for four)} 2440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MW1A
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
C {lab_pin.sym} 20 370 0 1 {name=l6_D lab=nsa}
C {lab_pin.sym} -20 400 0 0 {name=l6_G lab=vdda}
C {lab_pin.sym} 20 430 0 1 {name=l6_S lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l6_B lab=vssa}
T {unit switch, 3 mV drop, always on to match} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN1B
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
C {lab_pin.sym} 520 370 0 1 {name=l7_D lab=ib1}
C {lab_pin.sym} 480 400 0 0 {name=l7_G lab=ibias}
C {lab_pin.sym} 520 430 0 1 {name=l7_S lab=nsb}
C {lab_pin.sym} 520 400 0 1 {name=l7_B lab=vssa}
T {Ib1 unit, 3/4 of the reference = 30 uA (gain 3 for four)} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MW1B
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
C {lab_pin.sym} 1020 370 0 1 {name=l8_D lab=nsb}
C {lab_pin.sym} 980 400 0 0 {name=l8_G lab=slow_n}
C {lab_pin.sym} 1020 430 0 1 {name=l8_S lab=vssa}
C {lab_pin.sym} 1020 400 0 1 {name=l8_B lab=vssa}
T {unit switch, 3 mV drop, off in slow mode} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN1C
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
C {lab_pin.sym} 1520 370 0 1 {name=l9_D lab=ib1}
C {lab_pin.sym} 1480 400 0 0 {name=l9_G lab=ibias}
C {lab_pin.sym} 1520 430 0 1 {name=l9_S lab=nsc}
C {lab_pin.sym} 1520 400 0 1 {name=l9_B lab=vssa}
T {Ib1 unit, 3/4 of the reference = 30 uA (gain 3 for four)} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MW1C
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
C {lab_pin.sym} 2020 370 0 1 {name=l10_D lab=nsc}
C {lab_pin.sym} 1980 400 0 0 {name=l10_G lab=slow_n}
C {lab_pin.sym} 2020 430 0 1 {name=l10_S lab=vssa}
C {lab_pin.sym} 2020 400 0 1 {name=l10_B lab=vssa}
T {unit switch, 3 mV drop, off in slow mode} 1940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MN1D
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
C {lab_pin.sym} 2520 370 0 1 {name=l11_D lab=ib1}
C {lab_pin.sym} 2480 400 0 0 {name=l11_G lab=ibias}
C {lab_pin.sym} 2520 430 0 1 {name=l11_S lab=nsd}
C {lab_pin.sym} 2520 400 0 1 {name=l11_B lab=vssa}
T {Ib1 unit, 3/4 of the reference = 30 uA (gain 3 for four)} 2440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MW1D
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
C {lab_pin.sym} 20 770 0 1 {name=l12_D lab=nsd}
C {lab_pin.sym} -20 800 0 0 {name=l12_G lab=slow_n}
C {lab_pin.sym} 20 830 0 1 {name=l12_S lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l12_B lab=vssa}
T {unit switch, 3 mV drop, off in slow mode} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP2A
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
C {lab_pin.sym} 520 830 0 1 {name=l13_D lab=ib2}
C {lab_pin.sym} 480 800 0 0 {name=l13_G lab=pgate}
C {lab_pin.sym} 520 770 0 1 {name=l13_S lab=psa}
C {lab_pin.sym} 520 800 0 1 {name=l13_B lab=vdda}
T {Ib2 unit, half the diode = 10 uA, low Vdsat for the fast_hot Z level} 440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MV2A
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
C {lab_pin.sym} 1020 830 0 1 {name=l14_D lab=psa}
C {lab_pin.sym} 980 800 0 0 {name=l14_G lab=vssa}
C {lab_pin.sym} 1020 770 0 1 {name=l14_S lab=vdda}
C {lab_pin.sym} 1020 800 0 1 {name=l14_B lab=vdda}
T {unit switch, always on to match} 940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP2B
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
C {lab_pin.sym} 1520 830 0 1 {name=l15_D lab=ib2}
C {lab_pin.sym} 1480 800 0 0 {name=l15_G lab=pgate}
C {lab_pin.sym} 1520 770 0 1 {name=l15_S lab=psb}
C {lab_pin.sym} 1520 800 0 1 {name=l15_B lab=vdda}
T {Ib2 unit, half the diode = 10 uA, low Vdsat for the fast_hot Z level} 1440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MV2B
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
C {lab_pin.sym} 2020 830 0 1 {name=l16_D lab=psb}
C {lab_pin.sym} 1980 800 0 0 {name=l16_G lab=slow}
C {lab_pin.sym} 2020 770 0 1 {name=l16_S lab=vdda}
C {lab_pin.sym} 2020 800 0 1 {name=l16_B lab=vdda}
T {unit switch, off in slow mode} 1940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MP2C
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
C {lab_pin.sym} 2520 830 0 1 {name=l17_D lab=ib2}
C {lab_pin.sym} 2480 800 0 0 {name=l17_G lab=pgate}
C {lab_pin.sym} 2520 770 0 1 {name=l17_S lab=psc}
C {lab_pin.sym} 2520 800 0 1 {name=l17_B lab=vdda}
T {Ib2 unit, half the diode = 10 uA, low Vdsat for the fast_hot Z level} 2440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MV2C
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
C {lab_pin.sym} 20 1230 0 1 {name=l18_D lab=psc}
C {lab_pin.sym} -20 1200 0 0 {name=l18_G lab=slow}
C {lab_pin.sym} 20 1170 0 1 {name=l18_S lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l18_B lab=vdda}
T {unit switch, off in slow mode} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MP2D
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
C {lab_pin.sym} 520 1230 0 1 {name=l19_D lab=ib2}
C {lab_pin.sym} 480 1200 0 0 {name=l19_G lab=pgate}
C {lab_pin.sym} 520 1170 0 1 {name=l19_S lab=psd}
C {lab_pin.sym} 520 1200 0 1 {name=l19_B lab=vdda}
T {Ib2 unit, half the diode = 10 uA, low Vdsat for the fast_hot Z level} 440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MV2D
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
C {lab_pin.sym} 1020 1230 0 1 {name=l20_D lab=psd}
C {lab_pin.sym} 980 1200 0 0 {name=l20_G lab=slow}
C {lab_pin.sym} 1020 1170 0 1 {name=l20_S lab=vdda}
C {lab_pin.sym} 1020 1200 0 1 {name=l20_B lab=vdda}
T {unit switch, off in slow mode} 940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MP3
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
C {lab_pin.sym} 1520 1230 0 1 {name=l21_D lab=vb}
C {lab_pin.sym} 1480 1200 0 0 {name=l21_G lab=pgate}
C {lab_pin.sym} 1520 1170 0 1 {name=l21_S lab=vdda}
C {lab_pin.sym} 1520 1200 0 1 {name=l21_B lab=vdda}
T {10 uA into the cascode bias diode} 1440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNB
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
C {lab_pin.sym} 2020 1170 0 1 {name=l22_D lab=vb}
C {lab_pin.sym} 1980 1200 0 0 {name=l22_G lab=vb}
C {lab_pin.sym} 2020 1230 0 1 {name=l22_S lab=vssa}
C {lab_pin.sym} 2020 1200 0 1 {name=l22_B lab=vssa}
T {narrow diode: Vb = Vgs(M3) + 0.3 V, so Y sits near 0.35 V} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MIE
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
C {lab_pin.sym} 2520 1170 0 1 {name=l23_D lab=en_n}
C {lab_pin.sym} 2480 1200 0 0 {name=l23_G lab=en}
C {lab_pin.sym} 2520 1230 0 1 {name=l23_S lab=vssa}
C {lab_pin.sym} 2520 1200 0 1 {name=l23_B lab=vssa}
T {enable inverter, minimum} 2440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MIEP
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
C {lab_pin.sym} 20 1630 0 1 {name=l24_D lab=en_n}
C {lab_pin.sym} -20 1600 0 0 {name=l24_G lab=en}
C {lab_pin.sym} 20 1570 0 1 {name=l24_S lab=vdda}
C {lab_pin.sym} 20 1600 0 1 {name=l24_B lab=vdda}
T {enable inverter} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MBNA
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
C {lab_pin.sym} 520 1570 0 1 {name=l25_D lab=boost}
C {lab_pin.sym} 480 1600 0 0 {name=l25_G lab=en_n}
C {lab_pin.sym} 520 1630 0 1 {name=l25_S lab=vssa}
C {lab_pin.sym} 520 1600 0 1 {name=l25_B lab=vssa}
T {boost = en and not run, NOR of en_n and run} 440 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MBNB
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
C {lab_pin.sym} 1020 1570 0 1 {name=l26_D lab=boost}
C {lab_pin.sym} 980 1600 0 0 {name=l26_G lab=run}
C {lab_pin.sym} 1020 1630 0 1 {name=l26_S lab=vssa}
C {lab_pin.sym} 1020 1600 0 1 {name=l26_B lab=vssa}
T {NOR pull-down, minimum} 940 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MBPA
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
C {lab_pin.sym} 1520 1630 0 1 {name=l27_D lab=boost_p}
C {lab_pin.sym} 1480 1600 0 0 {name=l27_G lab=en_n}
C {lab_pin.sym} 1520 1570 0 1 {name=l27_S lab=vdda}
C {lab_pin.sym} 1520 1600 0 1 {name=l27_B lab=vdda}
T {NOR series pull-up, 2x for the stack} 1440 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MBPB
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
C {lab_pin.sym} 2020 1630 0 1 {name=l28_D lab=boost}
C {lab_pin.sym} 1980 1600 0 0 {name=l28_G lab=run}
C {lab_pin.sym} 2020 1570 0 1 {name=l28_S lab=boost_p}
C {lab_pin.sym} 2020 1600 0 1 {name=l28_B lab=vdda}
T {NOR series pull-up} 1940 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MIB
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
C {lab_pin.sym} 2520 1570 0 1 {name=l29_D lab=boost_n}
C {lab_pin.sym} 2480 1600 0 0 {name=l29_G lab=boost}
C {lab_pin.sym} 2520 1630 0 1 {name=l29_S lab=vssa}
C {lab_pin.sym} 2520 1600 0 1 {name=l29_B lab=vssa}
T {boost inverter, minimum} 2440 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MIBP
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
C {lab_pin.sym} 20 2030 0 1 {name=l30_D lab=boost_n}
C {lab_pin.sym} -20 2000 0 0 {name=l30_G lab=boost}
C {lab_pin.sym} 20 1970 0 1 {name=l30_S lab=vdda}
C {lab_pin.sym} 20 2000 0 1 {name=l30_B lab=vdda}
T {boost inverter} -60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MBS1F
W=12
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
C {lab_pin.sym} 520 1970 0 1 {name=l31_D lab=ib1}
C {lab_pin.sym} 480 2000 0 0 {name=l31_G lab=slow_n}
C {lab_pin.sym} 520 2030 0 1 {name=l31_S lab=bm1f}
C {lab_pin.sym} 520 2000 0 1 {name=l31_B lab=vssa}
T {fast-mode select, in the drain so the mirror gate sees no kick} 440 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MBW1F
W=12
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
C {lab_pin.sym} 1020 1970 0 1 {name=l32_D lab=bm1f}
C {lab_pin.sym} 980 2000 0 0 {name=l32_G lab=boost}
C {lab_pin.sym} 1020 2030 0 1 {name=l32_S lab=bn1f}
C {lab_pin.sym} 1020 2000 0 1 {name=l32_B lab=vssa}
T {boost switch, on while en is high and run low} 940 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MBN1F
W=60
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
C {lab_pin.sym} 1520 1970 0 1 {name=l33_D lab=bn1f}
C {lab_pin.sym} 1480 2000 0 0 {name=l33_G lab=ibias}
C {lab_pin.sym} 1520 2030 0 1 {name=l33_S lab=vssa}
C {lab_pin.sym} 1520 2000 0 1 {name=l33_B lab=vssa}
T {Ib1 boost, 12 x 30 uA; L = 0.5 um keeps the reference gate small, it is off in operation} 1440 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MBS2F
W=12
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
C {lab_pin.sym} 2020 2030 0 1 {name=l34_D lab=ib2}
C {lab_pin.sym} 1980 2000 0 0 {name=l34_G lab=slow}
C {lab_pin.sym} 2020 1970 0 1 {name=l34_S lab=bm2f}
C {lab_pin.sym} 2020 2000 0 1 {name=l34_B lab=vdda}
T {fast-mode select} 1940 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2000 0 0 {name=MBV2F
W=12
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
C {lab_pin.sym} 2520 2030 0 1 {name=l35_D lab=bm2f}
C {lab_pin.sym} 2480 2000 0 0 {name=l35_G lab=boost_n}
C {lab_pin.sym} 2520 1970 0 1 {name=l35_S lab=bp2f}
C {lab_pin.sym} 2520 2000 0 1 {name=l35_B lab=vdda}
T {boost switch} 2440 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MBP2F
W=52.8
L=0.5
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
C {lab_pin.sym} 20 2430 0 1 {name=l36_D lab=bp2f}
C {lab_pin.sym} -20 2400 0 0 {name=l36_G lab=pgate}
C {lab_pin.sym} 20 2370 0 1 {name=l36_S lab=vdda}
C {lab_pin.sym} 20 2400 0 1 {name=l36_B lab=vdda}
T {Ib2 boost, 12 x 10 uA, sized by simulation against the L = 2 um units} -60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2400 0 0 {name=MBS3F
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
C {lab_pin.sym} 520 2430 0 1 {name=l37_D lab=vb}
C {lab_pin.sym} 480 2400 0 0 {name=l37_G lab=slow}
C {lab_pin.sym} 520 2370 0 1 {name=l37_S lab=bm3f}
C {lab_pin.sym} 520 2400 0 1 {name=l37_B lab=vdda}
T {fast-mode select} 440 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MBV3F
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
C {lab_pin.sym} 1020 2430 0 1 {name=l38_D lab=bm3f}
C {lab_pin.sym} 980 2400 0 0 {name=l38_G lab=boost_n}
C {lab_pin.sym} 1020 2370 0 1 {name=l38_S lab=bp3f}
C {lab_pin.sym} 1020 2400 0 1 {name=l38_B lab=vdda}
T {boost switch} 940 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MBP3F
W=6.0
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
C {lab_pin.sym} 1520 2430 0 1 {name=l39_D lab=bp3f}
C {lab_pin.sym} 1480 2400 0 0 {name=l39_G lab=pgate}
C {lab_pin.sym} 1520 2370 0 1 {name=l39_S lab=vdda}
C {lab_pin.sym} 1520 2400 0 1 {name=l39_B lab=vdda}
T {raises Vb with the boost so that M3 carries it with Y above 0.3 V} 1440 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MBS1S
W=3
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
C {lab_pin.sym} 2020 2370 0 1 {name=l40_D lab=ib1}
C {lab_pin.sym} 1980 2400 0 0 {name=l40_G lab=slow}
C {lab_pin.sym} 2020 2430 0 1 {name=l40_S lab=bm1s}
C {lab_pin.sym} 2020 2400 0 1 {name=l40_B lab=vssa}
T {slow-mode select, in the drain so the mirror gate sees no kick} 1940 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=MBW1S
W=3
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
C {lab_pin.sym} 2520 2370 0 1 {name=l41_D lab=bm1s}
C {lab_pin.sym} 2480 2400 0 0 {name=l41_G lab=boost}
C {lab_pin.sym} 2520 2430 0 1 {name=l41_S lab=bn1s}
C {lab_pin.sym} 2520 2400 0 1 {name=l41_B lab=vssa}
T {boost switch, on while en is high and run low} 2440 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MBN1S
W=15
L=0.5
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
C {lab_pin.sym} 20 2770 0 1 {name=l42_D lab=bn1s}
C {lab_pin.sym} -20 2800 0 0 {name=l42_G lab=ibias}
C {lab_pin.sym} 20 2830 0 1 {name=l42_S lab=vssa}
C {lab_pin.sym} 20 2800 0 1 {name=l42_B lab=vssa}
T {Ib1 boost, 3 x 30 uA; L = 0.5 um keeps the reference gate small, it is off in operation} -60 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2800 0 0 {name=MBS2S
W=3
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
C {lab_pin.sym} 520 2830 0 1 {name=l43_D lab=ib2}
C {lab_pin.sym} 480 2800 0 0 {name=l43_G lab=slow_n}
C {lab_pin.sym} 520 2770 0 1 {name=l43_S lab=bm2s}
C {lab_pin.sym} 520 2800 0 1 {name=l43_B lab=vdda}
T {slow-mode select} 440 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=MBV2S
W=3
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
C {lab_pin.sym} 1020 2830 0 1 {name=l44_D lab=bm2s}
C {lab_pin.sym} 980 2800 0 0 {name=l44_G lab=boost_n}
C {lab_pin.sym} 1020 2770 0 1 {name=l44_S lab=bp2s}
C {lab_pin.sym} 1020 2800 0 1 {name=l44_B lab=vdda}
T {boost switch} 940 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2800 0 0 {name=MBP2S
W=13.2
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
C {lab_pin.sym} 1520 2830 0 1 {name=l45_D lab=bp2s}
C {lab_pin.sym} 1480 2800 0 0 {name=l45_G lab=pgate}
C {lab_pin.sym} 1520 2770 0 1 {name=l45_S lab=vdda}
C {lab_pin.sym} 1520 2800 0 1 {name=l45_B lab=vdda}
T {Ib2 boost, 3 x 10 uA, sized by simulation against the L = 2 um units} 1440 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=MBS3S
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
C {lab_pin.sym} 2020 2830 0 1 {name=l46_D lab=vb}
C {lab_pin.sym} 1980 2800 0 0 {name=l46_G lab=slow_n}
C {lab_pin.sym} 2020 2770 0 1 {name=l46_S lab=bm3s}
C {lab_pin.sym} 2020 2800 0 1 {name=l46_B lab=vdda}
T {slow-mode select} 1940 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2800 0 0 {name=MBV3S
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
C {lab_pin.sym} 2520 2830 0 1 {name=l47_D lab=bm3s}
C {lab_pin.sym} 2480 2800 0 0 {name=l47_G lab=boost_n}
C {lab_pin.sym} 2520 2770 0 1 {name=l47_S lab=bp3s}
C {lab_pin.sym} 2520 2800 0 1 {name=l47_B lab=vdda}
T {boost switch} 2440 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MBP3S
W=1.5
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
C {lab_pin.sym} 20 3230 0 1 {name=l48_D lab=bp3s}
C {lab_pin.sym} -20 3200 0 0 {name=l48_G lab=pgate}
C {lab_pin.sym} 20 3170 0 1 {name=l48_S lab=vdda}
C {lab_pin.sym} 20 3200 0 1 {name=l48_B lab=vdda}
T {raises Vb with the boost so that M3 carries it with Y above 0.3 V} -60 3260 0 0 0.2 0.2 {}
T {Bias mirror: 40 uA in, Ib1 = 120 uA, Ib2 = 40 uA, a quarter of each in slow mode} -400 -1500 0 0 0.3 0.3 {}
T {While en is high and run low the boost banks raise Ib1, Ib2 and Vb four times in either mode} -400 -1460 0 0 0.3 0.3 {}
