* NAVE-TALLY logic in Verilator through d_cosim

.subckt logic ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 clk rst_n en slow run
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout_valid

* input bridges
* The defaults (1.0 and 2.0 V, 1 ns) would never read a 1 at the low corner.
ainputs [ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 clk rst_n en slow]
+ [d_ck10 d_ck9 d_ck8 d_ck7 d_ck6 d_ck5 d_ck4 d_ck3 d_ck2 d_ck1 d_ck0 d_clk d_rst_n d_en d_slow]
+ logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p

* logic
* Connections run from the MSB of each vector down, in the order of its concatenation
* in the wrapper: {ck, clk, rst_n, en, slow} and {raw, raw_valid, dout, dout_valid, run}.
alogic [d_ck10 d_ck9 d_ck8 d_ck7 d_ck6 d_ck5 d_ck4 d_ck3 d_ck2 d_ck1 d_ck0 d_clk d_rst_n d_en d_slow]
+ [raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 raw_valid
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 dout_valid d_run] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/nave_tally_cosim.so" delay=1p

* run to the ring
arun [d_run] [run] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p

.ends
