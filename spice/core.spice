* NAVE-TALLY analog core: bias, follower and ring with its level shifters

* The follower's force (pass device) and sense (M1 source) pins meet at the
* ring's rail here, so a testbench can open the loop by instancing the blocks.
* The bias and follower run whenever ibias flows. Only run, from the logic,
* starts the ring.
.subckt core vdda vssa vin ibias slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb vring vring fvf
xring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
.ends core
