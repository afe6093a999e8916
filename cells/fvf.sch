v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=vssa sim_pinnumber=2}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=vin sim_pinnumber=3}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=on sim_pinnumber=4}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=slow sim_pinnumber=5}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=ib1 sim_pinnumber=6}
C {iopin.sym} -400 -960 0 0 {name=p7 lab=ib2 sim_pinnumber=7}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=vb sim_pinnumber=8}
C {iopin.sym} -400 -880 0 0 {name=p9 lab=force sim_pinnumber=9}
C {iopin.sym} -400 -840 0 0 {name=p10 lab=sense sim_pinnumber=10}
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
T {mode inverter} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIO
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
C {lab_pin.sym} 1020 -30 0 1 {name=l2_D lab=off}
C {lab_pin.sym} 980 0 0 0 {name=l2_G lab=on}
C {lab_pin.sym} 1020 30 0 1 {name=l2_S lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l2_B lab=vssa}
T {power-down inverter, minimum} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MIOP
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
C {lab_pin.sym} 1520 30 0 1 {name=l3_D lab=off}
C {lab_pin.sym} 1480 0 0 0 {name=l3_G lab=on}
C {lab_pin.sym} 1520 -30 0 1 {name=l3_S lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l3_B lab=vdda}
T {power-down inverter} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=M1A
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
C {lab_pin.sym} 2020 30 0 1 {name=l4_D lab=da}
C {lab_pin.sym} 1980 0 0 0 {name=l4_G lab=vin}
C {lab_pin.sym} 2020 -30 0 1 {name=l4_S lab=sense}
C {lab_pin.sym} 2020 0 0 1 {name=l4_B lab=sense}
T {M1 segment: hvt tracks the ring, weak inversion for gm, L = 0.5 um keeps vin above 0 V} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MS1A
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
C {lab_pin.sym} 2520 -30 0 1 {name=l5_D lab=da}
C {lab_pin.sym} 2480 0 0 0 {name=l5_G lab=vdda}
C {lab_pin.sym} 2520 30 0 1 {name=l5_S lab=ib1}
C {lab_pin.sym} 2520 0 0 1 {name=l5_B lab=vssa}
T {drain switch at Y (0.3 to 0.45 V), always on to match} 2440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=M1B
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
C {lab_pin.sym} 20 430 0 1 {name=l6_D lab=db}
C {lab_pin.sym} -20 400 0 0 {name=l6_G lab=vin}
C {lab_pin.sym} 20 370 0 1 {name=l6_S lab=sense}
C {lab_pin.sym} 20 400 0 1 {name=l6_B lab=sense}
T {M1 segment: hvt tracks the ring, weak inversion for gm, L = 0.5 um keeps vin above 0 V} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MS1B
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
C {lab_pin.sym} 520 370 0 1 {name=l7_D lab=db}
C {lab_pin.sym} 480 400 0 0 {name=l7_G lab=slow_n}
C {lab_pin.sym} 520 430 0 1 {name=l7_S lab=ib1}
C {lab_pin.sym} 520 400 0 1 {name=l7_B lab=vssa}
T {drain switch at Y (0.3 to 0.45 V), off in slow mode} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=M1C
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
C {lab_pin.sym} 1020 430 0 1 {name=l8_D lab=dc}
C {lab_pin.sym} 980 400 0 0 {name=l8_G lab=vin}
C {lab_pin.sym} 1020 370 0 1 {name=l8_S lab=sense}
C {lab_pin.sym} 1020 400 0 1 {name=l8_B lab=sense}
T {M1 segment: hvt tracks the ring, weak inversion for gm, L = 0.5 um keeps vin above 0 V} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS1C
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
C {lab_pin.sym} 1520 370 0 1 {name=l9_D lab=dc}
C {lab_pin.sym} 1480 400 0 0 {name=l9_G lab=slow_n}
C {lab_pin.sym} 1520 430 0 1 {name=l9_S lab=ib1}
C {lab_pin.sym} 1520 400 0 1 {name=l9_B lab=vssa}
T {drain switch at Y (0.3 to 0.45 V), off in slow mode} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 400 0 0 {name=M1D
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
C {lab_pin.sym} 2020 430 0 1 {name=l10_D lab=dd}
C {lab_pin.sym} 1980 400 0 0 {name=l10_G lab=vin}
C {lab_pin.sym} 2020 370 0 1 {name=l10_S lab=sense}
C {lab_pin.sym} 2020 400 0 1 {name=l10_B lab=sense}
T {M1 segment: hvt tracks the ring, weak inversion for gm, L = 0.5 um keeps vin above 0 V} 1940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MS1D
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
C {lab_pin.sym} 2520 370 0 1 {name=l11_D lab=dd}
C {lab_pin.sym} 2480 400 0 0 {name=l11_G lab=slow_n}
C {lab_pin.sym} 2520 430 0 1 {name=l11_S lab=ib1}
C {lab_pin.sym} 2520 400 0 1 {name=l11_B lab=vssa}
T {drain switch at Y (0.3 to 0.45 V), off in slow mode} 2440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M3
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
C {lab_pin.sym} 20 770 0 1 {name=l12_D lab=ib2}
C {lab_pin.sym} -20 800 0 0 {name=l12_G lab=vb}
C {lab_pin.sym} 20 830 0 1 {name=l12_S lab=ib1}
C {lab_pin.sym} 20 800 0 1 {name=l12_B lab=vssa}
T {fold cascode, 40 uA, moderate inversion} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M2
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
C {lab_pin.sym} 520 830 0 1 {name=l13_D lab=force}
C {lab_pin.sym} 480 800 0 0 {name=l13_G lab=ib2}
C {lab_pin.sym} 520 770 0 1 {name=l13_S lab=vdda}
C {lab_pin.sym} 520 800 0 1 {name=l13_B lab=vdda}
T {pass device: standard Vt keeps Vsg and the Ib2 source's headroom at fast_hot, 1200/0.5 um for 57 mV over Vdsat at slow_cold} 440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPZ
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
C {lab_pin.sym} 1020 830 0 1 {name=l14_D lab=ib2}
C {lab_pin.sym} 980 800 0 0 {name=l14_G lab=on}
C {lab_pin.sym} 1020 770 0 1 {name=l14_S lab=vdda}
C {lab_pin.sym} 1020 800 0 1 {name=l14_B lab=vdda}
T {holds Z at vdda while ibias is removed} 940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MPD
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
C {lab_pin.sym} 1520 770 0 1 {name=l15_D lab=force}
C {lab_pin.sym} 1480 800 0 0 {name=l15_G lab=off}
C {lab_pin.sym} 1520 830 0 1 {name=l15_S lab=vssa}
C {lab_pin.sym} 1520 800 0 1 {name=l15_B lab=vssa}
T {pulls vring to ground while ibias is removed} 1440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 800 0 0 {name=RZ
L=1.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 770 0 1 {name=l16_P lab=ib2}
C {lab_pin.sym} 2000 830 0 1 {name=l16_M lab=zc}
C {lab_pin.sym} 1980 800 0 0 {name=l16_B lab=vssa}
T {1.2 kohm nulling resistor, moves the Miller zero into the left half plane} 1940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l17_c0 lab=zc}
C {lab_pin.sym} 2500 830 0 1 {name=l17_c1 lab=force}
T {Miller capacitor, a third of 5.4 pF for 58 deg at fast_hot} 2440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l18_c0 lab=zc}
C {lab_pin.sym} 0 1230 0 1 {name=l18_c1 lab=force}
T {Miller capacitor, a third of 5.4 pF} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CO1 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l19_c0 lab=force}
C {lab_pin.sym} 500 1230 0 1 {name=l19_c1 lab=vssa}
T {vring decoupling, half of 4.2 pF} 440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CO2 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l20_c0 lab=force}
C {lab_pin.sym} 1000 1230 0 1 {name=l20_c1 lab=vssa}
T {vring decoupling, half of 4.2 pF} 940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l21_c0 lab=zc}
C {lab_pin.sym} 1500 1230 0 1 {name=l21_c1 lab=force}
T {Miller capacitor, a third of 5.4 pF} 1440 1260 0 0 0.2 0.2 {}
T {Folded PMOS flipped-voltage follower} -400 -1500 0 0 0.3 0.3 {}
T {fold node Y is net ib1, node Z is net ib2} -400 -1460 0 0 0.3 0.3 {}
