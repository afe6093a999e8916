* NAVE-TALLY converter fixture: supplies, bias, clock, reset, enable and mode
* The deck sets slow, drives vin_src and includes inputs.spice first.

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ib vdda ibias dc 40u
rib vdda ibias 10meg
cib ibias 0 2p

* sample clock from 50 ohm with 100 ps edges, rising at period/2
vclk clk_src 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclk clk_src clk 50

* reset, then enable two periods later
* en stays high for en_on and repeats every en_cycle (seconds).
.param ten={2 * period}
vrst rst_src 0 pwl(0 0 {period} 0 {period + 100p} {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pulse(0 {vdd} {ten} 100p 100p {en_on} {en_cycle})
ren en_src en 1k
vslow slow_src 0 {slow * vdd}
rslow slow_src slow 1k

* input from 1 kohm
rsrc vin_src vin 1k

xadc vdda 0 vddd 0 vin ibias en slow clk rst_n
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid nave_tally

.csparam period={period}
.csparam ten={ten}
