NAVE-TALLY bias and follower noise, fast mode, ring held and resistive load

* Estimate from .noise: ngspice devices are silent in transient.
.param slow=0
.include inputs.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* bias and follower with the bench's reference and mode, and a meter on the pass device
.subckt bias_follower vdda vssa vin vring
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa 2p
vslow slow vssa 0
xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb force vring fvf
vforce force vring 0
.ends

* held ring
* The ring is held (tap 0 low) so that the operating point is its static one. Released,
* an odd ring has only its metastable point at DC, with every inverter conducting.
vsig_held sig_held vssa dc {vin_mid} ac 1
rsig_held sig_held vin_held 1k
xheld vdda vssa vin_held vring_held bias_follower
vhold hold vssa 0
xring vdda vssa vring_held hold ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
xb0 ck0 vssa vssa vdda vdda t0 sky130_fd_sc_hd__clkbuf_2
xb1 ck1 vssa vssa vdda vdda t1 sky130_fd_sc_hd__clkbuf_2
xb2 ck2 vssa vssa vdda vdda t2 sky130_fd_sc_hd__clkbuf_2
xb3 ck3 vssa vssa vdda vdda t3 sky130_fd_sc_hd__clkbuf_2
xb4 ck4 vssa vssa vdda vdda t4 sky130_fd_sc_hd__clkbuf_2
xb5 ck5 vssa vssa vdda vdda t5 sky130_fd_sc_hd__clkbuf_2
xb6 ck6 vssa vssa vdda vdda t6 sky130_fd_sc_hd__clkbuf_2
xb7 ck7 vssa vssa vdda vdda t7 sky130_fd_sc_hd__clkbuf_2
xb8 ck8 vssa vssa vdda vdda t8 sky130_fd_sc_hd__clkbuf_2
xb9 ck9 vssa vssa vdda vdda t9 sky130_fd_sc_hd__clkbuf_2
xb10 ck10 vssa vssa vdda vdda t10 sky130_fd_sc_hd__clkbuf_2
c0 t0 vssa 27f
c1 t1 vssa 27f
c2 t2 vssa 27f
c3 t3 vssa 27f
c4 t4 vssa 27f
c5 t5 vssa 27f
c6 t6 vssa 27f
c7 t7 vssa 27f
c8 t8 vssa 27f
c9 t9 vssa 27f
c10 t10 vssa 27f

* resistive load
* The resistor draws the running ring's mean current at mid-scale, 36.0 uA from 1.181 V
* at tt (a 620 ns transient of bias, follower and running ring with its tap loads,
* averaged from 220 ns). It is the bench's, so its noise stays out of the sum.
vsig_loaded sig_loaded vssa dc {vin_mid} ac 1
rsig_loaded sig_loaded vin_loaded 1k
xloaded vdda vssa vin_loaded vring_loaded bias_follower
vload vring_loaded load 0
xload load vssa vssa sky130_fd_pr__res_high_po_0p69 l=68.5

* The loop nodes get hints, because the held ring makes the operating point hard to find.
.nodeset v(vring_held)=1.2 v(xheld.ib2)=1.3 v(xheld.ib1)=0.35
.nodeset v(vring_loaded)=1.2 v(xloaded.ib2)=1.3 v(xloaded.ib1)=0.35

.control
set num_threads=1
set filetype=ascii

op
let load_ua = 1e6*i(vload)
let held_force_ua = 1e6*i(v.xheld.vforce)
let loaded_force_ua = 1e6*i(v.xloaded.vforce)
echo "load_ua = $&load_ua"
echo "held_force_ua = $&held_force_ua"
echo "loaded_force_ua = $&loaded_force_ua"

* Each integrated plot goes whole to the post script, which sums every device of
* xbias and xfvf in it.
noise v(vring_held) vsig_held dec 20 10k 6.25meg 1
setplot noise2
write noise_held.raw
let held_all_uvrms = 1e6*inoise_total
let held_source_uvrms = 1e6*inoise_total_rsig_held
echo "held_all_uvrms = $&held_all_uvrms"
echo "held_source_uvrms = $&held_source_uvrms"

noise v(vring_loaded) vsig_loaded dec 20 10k 6.25meg 1
setplot noise4
write noise_loaded.raw
let loaded_all_uvrms = 1e6*inoise_total
let loaded_source_uvrms = 1e6*inoise_total_rsig_loaded
echo "loaded_all_uvrms = $&loaded_all_uvrms"
echo "loaded_source_uvrms = $&loaded_source_uvrms"
.endc
.end
