NAVE-TALLY follower two-tone products, loaded by the running ring

.param slow=0 dbfs=-3 cbias=2p
.include inputs.spice

* tones on bins of a 2.56 us record near the top of each mode's band
* Fast mode: bins 13 and 15 (5.08 and 5.86 MHz) put f2 - f1 at bin 2 and 2 f1 - f2 at
* bin 11. Slow mode: bins 3 and 4 (1.17 and 1.56 MHz) put them at bins 1 and 2.
.param bin1={slow > 0.5 ? 3 : 13} bin2={slow > 0.5 ? 4 : 15}
.param record=2.56u tsettle=1.6u trun=20n
.param fbin={1 / record} f1={bin1 * fbin} f2={bin2 * fbin}
.param level={dbfs / 20}
.param atone={(vin_high - vin_low) / 2 * pwr(10, level) / 2}

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa {cbias}
vmid mid vssa {vin_mid}
vtone1 tone1 mid sin(0 {atone} {f1} 0)
vtone2 sig tone1 sin(0 {atone} {f2} 0)
rsig sig vin 1k
vslow mode vssa {slow*vdd}
rslow mode slow 50
vrun start vssa pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50

* force and sense meet at vring through meters
xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb force sense fvf
vforce vring force 0
vsense vring sense 0
xring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring

* tap clock loads as in the converter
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

.csparam tsettle={tsettle}
.csparam tend={tsettle + record}
.csparam f1={f1}
.csparam f2={f2}

.control
set num_threads=1
save v(vin) v(vring) v(ib1) v(ib2) v(ibias) i(vsense) i(vforce)
tran 100p $&tend $&tsettle
linearize v(vin) v(vring) v(ib1) v(ib2) v(ibias) i(vsense) i(vforce)
let vsg = v(vring) - v(vin)
let im1 = i(vsense)

* phasors of each signal at the tones and the products
let w1 = 2*pi*f1
let w2 = 2*pi*f2
let wd = w2 - w1
let w3 = 2*w1 - w2
let ring1 = 2*mean(v(vring)*exp(-j(w1*time)))
let ring2 = 2*mean(v(vring)*exp(-j(w2*time)))
let ringd = 2*mean(v(vring)*exp(-j(wd*time)))
let ring3 = 2*mean(v(vring)*exp(-j(w3*time)))
let in1 = 2*mean(v(vin)*exp(-j(w1*time)))
let ind = 2*mean(v(vin)*exp(-j(wd*time)))
let vsg1 = 2*mean(vsg*exp(-j(w1*time)))
let vsgd = 2*mean(vsg*exp(-j(wd*time)))
let m11 = 2*mean(im1*exp(-j(w1*time)))
let m12 = 2*mean(im1*exp(-j(w2*time)))
let m1d = 2*mean(im1*exp(-j(wd*time)))
let z1 = 2*mean(v(ib2)*exp(-j(w1*time)))
let zd = 2*mean(v(ib2)*exp(-j(wd*time)))
let y1 = 2*mean(v(ib1)*exp(-j(w1*time)))
let yd = 2*mean(v(ib1)*exp(-j(wd*time)))
let tone = (mag(ring1) + mag(ring2)) / 2
if tone <= 0
  echo "error: no tone on vring"
  quit 1
end
let tone_mv = 1e3*tone
let gain = mag(ring1)/mag(in1)
let vring_im2_dbc = 20*log10(mag(ringd)/tone)
let vring_im3_dbc = 20*log10(mag(ring3)/tone)
let vin_im2_dbc = 20*log10(mag(ind)/tone)
let vsg_tone_mv = 1e3*mag(vsg1)
let vsg_im2_dbc = 20*log10(mag(vsgd)/tone)
let m1_tone_ua = 1e6*(mag(m11) + mag(m12))/2
let m1_im2_ua = 1e6*mag(m1d)
let z_tone_mv = 1e3*mag(z1)
let z_im2_mv = 1e3*mag(zd)
let y_tone_mv = 1e3*mag(y1)
let y_im2_mv = 1e3*mag(yd)
let ring_im2_phase = 180/pi*ph(ringd)
let vsg_im2_phase = 180/pi*ph(vsgd)
let m1_tone_phase = 180/pi*ph(m11/ring1)
meas tran vring_mean avg v(vring) from=$&tsettle to=$&tend
meas tran m1_mean avg i(vsense) from=$&tsettle to=$&tend
meas tran ibias_max max v(ibias) from=$&tsettle to=$&tend
meas tran ibias_min min v(ibias) from=$&tsettle to=$&tend
let ibias_peak_mv = 1e3*(ibias_max - ibias_min)/2
let m1_mean_ua = -1e6*m1_mean
echo "vring_mean = $&vring_mean"
echo "m1_mean_ua = $&m1_mean_ua"
echo "tone_mv = $&tone_mv"
echo "ibias_peak_mv = $&ibias_peak_mv"
echo "gain = $&gain"
echo "vin_im2_dbc = $&vin_im2_dbc"
echo "vsg_tone_mv = $&vsg_tone_mv"
echo "vsg_im2_dbc = $&vsg_im2_dbc"
echo "vsg_im2_phase = $&vsg_im2_phase"
echo "m1_tone_ua = $&m1_tone_ua"
echo "m1_im2_ua = $&m1_im2_ua"
echo "m1_tone_phase = $&m1_tone_phase"
echo "z_tone_mv = $&z_tone_mv"
echo "z_im2_mv = $&z_im2_mv"
echo "y_tone_mv = $&y_tone_mv"
echo "y_im2_mv = $&y_im2_mv"
echo "vring_im3_dbc = $&vring_im3_dbc"
echo "vring_im2_phase = $&ring_im2_phase"
echo "vring_im2_dbc = $&vring_im2_dbc"
.endc
.end
