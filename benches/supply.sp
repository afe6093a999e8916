NAVE-TALLY follower supply rejection, vdda to vring at 1 MHz, ring running at full scale + 5 %

.param slow=0
.include inputs.spice
.param vin_over={vin_low + 1.05*(vin_high - vin_low)}

* ripple on vdda
* Two whole periods of 1 MHz after a 1 us settle. The ring runs at hundreds of MHz, so
* its own supply ripple averages out of the window.
.param fripple=1meg vripple=10m trun=20n
vdda vdda 0 dc {vdd} sin({vdd} {vripple} {fripple} 0)
vssa vssa 0 0
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa 2p
vsig sig vssa {vin_over}
rsig sig vin 1k
vslow mode vssa {slow*vdd}
rslow mode slow 50
vrun start vssa pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50

xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb vring vring fvf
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

.control
set num_threads=1
save v(vdda) v(vring)
tran 100p 3u 900n

* 1 MHz phasors over 1 to 3 us
linearize v(vdda) v(vring)
let window = (time ge 1e-6) and (time lt 3e-6)
let w = 2*pi*1e6
let cw = cos(w*time)
let sw = sin(w*time)
let supply = mean(v(vdda)*cw*window) - j(mean(v(vdda)*sw*window))
let ring = mean(v(vring)*cw*window) - j(mean(v(vring)*sw*window))
let ratio = mag(ring)/mag(supply)
if ratio <= 0
  echo "error: no 1 MHz component on vring"
  quit 1
end
let psrr_db = -20*log10(ratio)
let ripple_mv = 2e3*mag(supply)/mean(window)
meas tran vring_mean avg v(vring) from=1u to=3u
echo "ripple_mv = $&ripple_mv"
echo "vring_mean = $&vring_mean"
echo "psrr_db = $&psrr_db"
.endc
.end
