* NAVE-TALLY analog core: bias, follower and ring with its level shifters

* The follower's force (pass device) and sense (M1 source) pins meet at the
* ring's rail here, so a testbench can open the loop by instancing the blocks.
.subckt core vdda vssa vin ibias en slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
xbias vdda vssa ibias slow ib1 ib2 vb en run bias
xfvf vdda vssa vin en slow ib1 ib2 vb vring vring fvf
xring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
.ends core
