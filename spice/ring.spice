* NAVE-TALLY ring quantizer and its level shifters
.subckt ring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10

* stages
xstage0 tap0 vssa vssa vring vring tap1 sky130_fd_sc_hd__inv_2 $ inv_2: 73 edges of span at slow_cold with this tap load, 0.52 GHz at fast_hot full scale + 5 %
xstage1 tap1 vssa vssa vring vring tap2 sky130_fd_sc_hd__inv_2
xstage2 tap2 vssa vssa vring vring tap3 sky130_fd_sc_hd__inv_2
xstage3 tap3 vssa vssa vring vring tap4 sky130_fd_sc_hd__inv_2
xstage4 tap4 vssa vssa vring vring tap5 sky130_fd_sc_hd__inv_2
xstage5 tap5 vssa vssa vring vring tap6 sky130_fd_sc_hd__inv_2
xstage6 tap6 vssa vssa vring vring tap7 sky130_fd_sc_hd__inv_2
xstage7 tap7 vssa vssa vring vring tap8 sky130_fd_sc_hd__inv_2
xstage8 tap8 vssa vssa vring vring tap9 sky130_fd_sc_hd__inv_2
xstage9 tap9 vssa vssa vring vring tap10 sky130_fd_sc_hd__inv_2
xstage10 tap10 vssa vssa vring vring tap0 sky130_fd_sc_hd__inv_2

* level shifters, shifter k on taps k and k+1
xshift0 vdda vssa tap0 tap1 ck0 lshift
xshift1 vdda vssa tap1 tap2 ck1 lshift
xshift2 vdda vssa tap2 tap3 ck2 lshift
xshift3 vdda vssa tap3 tap4 ck3 lshift
xshift4 vdda vssa tap4 tap5 ck4 lshift
xshift5 vdda vssa tap5 tap6 ck5 lshift
xshift6 vdda vssa tap6 tap7 ck6 lshift
xshift7 vdda vssa tap7 tap8 ck7 lshift
xshift8 vdda vssa tap8 tap9 ck8 lshift
xshift9 vdda vssa tap9 tap10 ck9 lshift
xshift10 vdda vssa tap10 tap0 ck10 lshift

* start hold
* Tap 0 is held low until run, because an odd ring started from 0 V leaves its metastable
* point only through rounding error. The ten dummies give every other tap the same drain.
xrun run vssa vssa vdda vdda hold sky130_fd_sc_hd__inv_1
xhold0 tap0 hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width still holds tap 0 under 0.3 V against inv_2 at full scale + 5 %
xhold1 tap1 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 tap2 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3 tap3 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold4 tap4 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold5 tap5 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold6 tap6 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold7 tap7 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold8 tap8 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold9 tap9 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold10 tap10 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ring
