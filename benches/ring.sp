NAVE-TALLY ring: tap-clock frequency at nine DC inputs and at full scale + 5 %
.param slow=0
.include inputs.spice
.include ../spice/core.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ib vdda ibias dc 40u
rib vdda ibias 10meg
cib ibias 0 2p

* run, as the logic gives it after en
vrun run_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrun run_src run 1k
vslow slow_src 0 0
rslow slow_src slow 1k

xcore vdda 0 vin ibias slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 core

* tap clock loads, as in the converter
xtb0 ck0 0 0 vddd vddd tck0 sky130_fd_sc_hd__clkbuf_2
ctl0 tck0 0 27f
xtb1 ck1 0 0 vddd vddd tck1 sky130_fd_sc_hd__clkbuf_2
ctl1 tck1 0 27f
xtb2 ck2 0 0 vddd vddd tck2 sky130_fd_sc_hd__clkbuf_2
ctl2 tck2 0 27f
xtb3 ck3 0 0 vddd vddd tck3 sky130_fd_sc_hd__clkbuf_2
ctl3 tck3 0 27f
xtb4 ck4 0 0 vddd vddd tck4 sky130_fd_sc_hd__clkbuf_2
ctl4 tck4 0 27f
xtb5 ck5 0 0 vddd vddd tck5 sky130_fd_sc_hd__clkbuf_2
ctl5 tck5 0 27f
xtb6 ck6 0 0 vddd vddd tck6 sky130_fd_sc_hd__clkbuf_2
ctl6 tck6 0 27f
xtb7 ck7 0 0 vddd vddd tck7 sky130_fd_sc_hd__clkbuf_2
ctl7 tck7 0 27f
xtb8 ck8 0 0 vddd vddd tck8 sky130_fd_sc_hd__clkbuf_2
ctl8 tck8 0 27f
xtb9 ck9 0 0 vddd vddd tck9 sky130_fd_sc_hd__clkbuf_2
ctl9 tck9 0 27f
xtb10 ck10 0 0 vddd vddd tck10 sky130_fd_sc_hd__clkbuf_2
ctl10 tck10 0 27f

* nine levels over full scale, then full scale + 5 %
.param tstart=100n tlevel=100n tsettle=30n
.param vstep={(vin_high - vin_low) / 8}
vin vin_src 0 pwl(0 {vin_low + 0 * vstep} {tstart + 1 * tlevel} {vin_low + 0 * vstep}
+ {tstart + 1 * tlevel + 1n} {vin_low + 1 * vstep} {tstart + 2 * tlevel} {vin_low + 1 * vstep}
+ {tstart + 2 * tlevel + 1n} {vin_low + 2 * vstep} {tstart + 3 * tlevel} {vin_low + 2 * vstep}
+ {tstart + 3 * tlevel + 1n} {vin_low + 3 * vstep} {tstart + 4 * tlevel} {vin_low + 3 * vstep}
+ {tstart + 4 * tlevel + 1n} {vin_low + 4 * vstep} {tstart + 5 * tlevel} {vin_low + 4 * vstep}
+ {tstart + 5 * tlevel + 1n} {vin_low + 5 * vstep} {tstart + 6 * tlevel} {vin_low + 5 * vstep}
+ {tstart + 6 * tlevel + 1n} {vin_low + 6 * vstep} {tstart + 7 * tlevel} {vin_low + 6 * vstep}
+ {tstart + 7 * tlevel + 1n} {vin_low + 7 * vstep} {tstart + 8 * tlevel} {vin_low + 7 * vstep}
+ {tstart + 8 * tlevel + 1n} {vin_low + 8 * vstep} {tstart + 9 * tlevel} {vin_low + 8 * vstep}
+ {tstart + 9 * tlevel + 1n} {vin_high + 0.4 * vstep} {tstart + 10 * tlevel} {vin_high + 0.4 * vstep}
+ )
rsrc vin_src vin 1k

* frequency of tap clock 0 over four periods at each level
.meas tran period0 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 0 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 0 * tlevel + tsettle}
.meas tran f0_ghz param='4e-9 / period0'
.meas tran period1 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 1 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 1 * tlevel + tsettle}
.meas tran f1_ghz param='4e-9 / period1'
.meas tran period2 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 2 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 2 * tlevel + tsettle}
.meas tran f2_ghz param='4e-9 / period2'
.meas tran period3 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 3 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 3 * tlevel + tsettle}
.meas tran f3_ghz param='4e-9 / period3'
.meas tran period4 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 4 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 4 * tlevel + tsettle}
.meas tran f4_ghz param='4e-9 / period4'
.meas tran period5 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 5 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 5 * tlevel + tsettle}
.meas tran f5_ghz param='4e-9 / period5'
.meas tran period6 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 6 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 6 * tlevel + tsettle}
.meas tran f6_ghz param='4e-9 / period6'
.meas tran period7 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 7 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 7 * tlevel + tsettle}
.meas tran f7_ghz param='4e-9 / period7'
.meas tran period8 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 8 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 8 * tlevel + tsettle}
.meas tran f8_ghz param='4e-9 / period8'
.meas tran period9 trig v(ck0) val={vdd / 2} rise=1 td={tstart + 9 * tlevel + tsettle} targ v(ck0) val={vdd / 2} rise=5 td={tstart + 9 * tlevel + tsettle}
.meas tran f9_ghz param='4e-9 / period9'
.meas tran tmin_ns param='period9 / 4 * 1e9'
.meas tran span_edges param='22 * (f8_ghz - f0_ghz) * 10'

* every edge of every tap clock after one rise of tap clock 0, at mid-scale
.param tedge={tstart + 4 * tlevel + tsettle}
.meas tran edge_start when v(ck0)={vdd / 2} rise=1 td={tedge}
.meas tran rise0 when v(ck0)={vdd / 2} rise=1 td={tedge}
.meas tran fall0 when v(ck0)={vdd / 2} fall=1 td={tedge}
.meas tran rise1 when v(ck1)={vdd / 2} rise=1 td={tedge}
.meas tran fall1 when v(ck1)={vdd / 2} fall=1 td={tedge}
.meas tran rise2 when v(ck2)={vdd / 2} rise=1 td={tedge}
.meas tran fall2 when v(ck2)={vdd / 2} fall=1 td={tedge}
.meas tran rise3 when v(ck3)={vdd / 2} rise=1 td={tedge}
.meas tran fall3 when v(ck3)={vdd / 2} fall=1 td={tedge}
.meas tran rise4 when v(ck4)={vdd / 2} rise=1 td={tedge}
.meas tran fall4 when v(ck4)={vdd / 2} fall=1 td={tedge}
.meas tran rise5 when v(ck5)={vdd / 2} rise=1 td={tedge}
.meas tran fall5 when v(ck5)={vdd / 2} fall=1 td={tedge}
.meas tran rise6 when v(ck6)={vdd / 2} rise=1 td={tedge}
.meas tran fall6 when v(ck6)={vdd / 2} fall=1 td={tedge}
.meas tran rise7 when v(ck7)={vdd / 2} rise=1 td={tedge}
.meas tran fall7 when v(ck7)={vdd / 2} fall=1 td={tedge}
.meas tran rise8 when v(ck8)={vdd / 2} rise=1 td={tedge}
.meas tran fall8 when v(ck8)={vdd / 2} fall=1 td={tedge}
.meas tran rise9 when v(ck9)={vdd / 2} rise=1 td={tedge}
.meas tran fall9 when v(ck9)={vdd / 2} fall=1 td={tedge}
.meas tran rise10 when v(ck10)={vdd / 2} rise=1 td={tedge}
.meas tran fall10 when v(ck10)={vdd / 2} fall=1 td={tedge}
.meas tran edge_period trig v(ck0) val={vdd / 2} rise=1 td={tedge} targ v(ck0) val={vdd / 2} rise=2 td={tedge}

.tran 50p {tstart + 10 * tlevel}
.end
