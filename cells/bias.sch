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
C {opin.sym} -400 -920 0 0 {name=p8 lab=on sim_pinnumber=8}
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MND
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
C {lab_pin.sym} 2520 1170 0 1 {name=l23_D lab=absent}
C {lab_pin.sym} 2480 1200 0 0 {name=l23_G lab=ibias}
C {lab_pin.sym} 2520 1230 0 1 {name=l23_S lab=vssa}
C {lab_pin.sym} 2520 1200 0 1 {name=l23_B lab=vssa}
T {detector: one finger of the reference, 10 uA when ibias flows} 2440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPU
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
C {lab_pin.sym} 20 1630 0 1 {name=l24_D lab=absent}
C {lab_pin.sym} -20 1600 0 0 {name=l24_G lab=vssa}
C {lab_pin.sym} 20 1570 0 1 {name=l24_S lab=vdda}
C {lab_pin.sym} 20 1600 0 1 {name=l24_B lab=vdda}
T {weak pull-up, about 1 uA, so the detector trips at 3 to 7 uA of ibias} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MIO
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
C {lab_pin.sym} 520 1570 0 1 {name=l25_D lab=on}
C {lab_pin.sym} 480 1600 0 0 {name=l25_G lab=absent}
C {lab_pin.sym} 520 1630 0 1 {name=l25_S lab=vssa}
C {lab_pin.sym} 520 1600 0 1 {name=l25_B lab=vssa}
T {detector inverter, minimum} 440 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MIOP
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
C {lab_pin.sym} 1020 1630 0 1 {name=l26_D lab=on}
C {lab_pin.sym} 980 1600 0 0 {name=l26_G lab=absent}
C {lab_pin.sym} 1020 1570 0 1 {name=l26_S lab=vdda}
C {lab_pin.sym} 1020 1600 0 1 {name=l26_B lab=vdda}
T {detector inverter, 2x for balanced edges} 940 1660 0 0 0.2 0.2 {}
T {Bias mirror: 40 uA in, Ib1 = 120 uA, Ib2 = 40 uA, a quarter of each in slow mode} -400 -1500 0 0 0.3 0.3 {}
T {on is high while ibias flows and powers the follower down when ibias is removed} -400 -1460 0 0 0.3 0.3 {}
