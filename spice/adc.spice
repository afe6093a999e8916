* NAVE-TALLY converter: analog core, tap clock buffers and logic

.subckt nave_tally vdda vssa vddd vssd vin ibias en slow clk rst_n
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid
xcore vdda vssa vin ibias slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 core

* tap clock buffers
* Each drives the clock pins of 12 flip-flops (about 1.8 fF each) and a 5 fF
* wire, the load of one rising and one falling counter.
xtb0 ck0 vssd vssd vddd vddd tck0 sky130_fd_sc_hd__clkbuf_2
xtb1 ck1 vssd vssd vddd vddd tck1 sky130_fd_sc_hd__clkbuf_2
xtb2 ck2 vssd vssd vddd vddd tck2 sky130_fd_sc_hd__clkbuf_2
xtb3 ck3 vssd vssd vddd vddd tck3 sky130_fd_sc_hd__clkbuf_2
xtb4 ck4 vssd vssd vddd vddd tck4 sky130_fd_sc_hd__clkbuf_2
xtb5 ck5 vssd vssd vddd vddd tck5 sky130_fd_sc_hd__clkbuf_2
xtb6 ck6 vssd vssd vddd vddd tck6 sky130_fd_sc_hd__clkbuf_2
xtb7 ck7 vssd vssd vddd vddd tck7 sky130_fd_sc_hd__clkbuf_2
xtb8 ck8 vssd vssd vddd vddd tck8 sky130_fd_sc_hd__clkbuf_2
xtb9 ck9 vssd vssd vddd vddd tck9 sky130_fd_sc_hd__clkbuf_2
xtb10 ck10 vssd vssd vddd vddd tck10 sky130_fd_sc_hd__clkbuf_2
ctl0 tck0 vssd 27f
ctl1 tck1 vssd 27f
ctl2 tck2 vssd 27f
ctl3 tck3 vssd 27f
ctl4 tck4 vssd 27f
ctl5 tck5 vssd 27f
ctl6 tck6 vssd 27f
ctl7 tck7 vssd 27f
ctl8 tck8 vssd 27f
ctl9 tck9 vssd 27f
ctl10 tck10 vssd 27f

* sample clock buffer
xcb clk vssd vssd vddd vddd clk_tree sky130_fd_sc_hd__clkbuf_4
ccl clk_tree vssd 60f

xlogic tck0 tck1 tck2 tck3 tck4 tck5 tck6 tck7 tck8 tck9 tck10 clk_tree rst_n en slow run_logic
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid logic

* run driver
* The bridge's output is ideal, so a kit buffer gives run real edges and drive.
xrb run_logic vssd vssd vddd vddd run sky130_fd_sc_hd__buf_2
.ends nave_tally
