NAVE-TALLY ring start from its hold at mid-scale, for the reltol comparison

* mid-scale vring for the corner, as in the ring block testbench
.param vbottom = {vdd < 1.8 ? 1.000 + (1.80 - vdd)*0.156/0.18 : 1.000 - (vdd - 1.80)*0.137/0.18}
.param vmid = {vbottom + 0.167}

* supplies and run
vdda vdda 0 {vdd}
vring vring 0 {vmid}
vrun runsource 0 pwl(0 0 1n 0 1.1n {vdd})
rrun runsource run 100

xring vdda 0 vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring

* counter clock loads
xload0 ck0 0 0 vdda vdda clk0 sky130_fd_sc_hd__clkbuf_2
xload1 ck1 0 0 vdda vdda clk1 sky130_fd_sc_hd__clkbuf_2
xload2 ck2 0 0 vdda vdda clk2 sky130_fd_sc_hd__clkbuf_2
xload3 ck3 0 0 vdda vdda clk3 sky130_fd_sc_hd__clkbuf_2
xload4 ck4 0 0 vdda vdda clk4 sky130_fd_sc_hd__clkbuf_2
xload5 ck5 0 0 vdda vdda clk5 sky130_fd_sc_hd__clkbuf_2
xload6 ck6 0 0 vdda vdda clk6 sky130_fd_sc_hd__clkbuf_2
xload7 ck7 0 0 vdda vdda clk7 sky130_fd_sc_hd__clkbuf_2
xload8 ck8 0 0 vdda vdda clk8 sky130_fd_sc_hd__clkbuf_2
xload9 ck9 0 0 vdda vdda clk9 sky130_fd_sc_hd__clkbuf_2
xload10 ck10 0 0 vdda vdda clk10 sky130_fd_sc_hd__clkbuf_2
cload0 clk0 0 25f
cload1 clk1 0 25f
cload2 clk2 0 25f
cload3 clk3 0 25f
cload4 clk4 0 25f
cload5 clk5 0 25f
cload6 clk6 0 25f
cload7 clk7 0 25f
cload8 clk8 0 25f
cload9 clk9 0 25f
cload10 clk10 0 25f

.control
set num_threads=1
save ck0 ck5
tran 5p 50n
meas tran first_rise when v(ck0)=0.9 rise=1 td=1.05n
meas tran tenth_rise when v(ck0)=0.9 rise=10 td=1.05n
meas tran first_fall5 when v(ck5)=0.9 fall=1 td=1.05n
let start_ns = (first_rise - 1.05e-9)*1e9
let tenth_ns = (tenth_rise - 1.05e-9)*1e9
let first_fall5_ns = (first_fall5 - 1.05e-9)*1e9
echo "start_ns = $&start_ns"
echo "first_fall5_ns = $&first_fall5_ns"
echo "tenth_ns = $&tenth_ns"
.endc
.end
