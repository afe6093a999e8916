NAVE-TALLY follower headroom, bottom to full scale + 5 %

.param slow=0
.include inputs.spice
.param vin_step={(vin_high - vin_low)/4}
.param vin_over={vin_low + 1.05*(vin_high - vin_low)}

* supplies and bench sources
* The follower settles in the operating point, so run only starts the ring.
.param trun=20n

* levels
* Slow mode's loop crosses over near 5 MHz, so its levels are four times longer to settle.
.param tlevel={slow > 0.5 ? 320n : 80n}
vlevel level_time 0 {tlevel}
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa 2p
vsig sig vssa pwl(0 {vin_low} {2*tlevel} {vin_low} {2*tlevel + 1n} {vin_low + vin_step}
+ {3*tlevel} {vin_low + vin_step} {3*tlevel + 1n} {vin_low + 2*vin_step} {4*tlevel} {vin_low + 2*vin_step}
+ {4*tlevel + 1n} {vin_low + 3*vin_step} {5*tlevel} {vin_low + 3*vin_step} {5*tlevel + 1n} {vin_over} {6*tlevel} {vin_over})
rsig sig vin 1k
vslow mode vssa {slow*vdd}
rslow mode slow 50
vrun start vssa pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50

* design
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
save v(vring) v(level_time)
save @m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vdsat]
save @m.xfvf.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xfvf.xm2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
op
let tlevel = v(level_time)
if tlevel > 100e-9
  tran 100p 1920n
else
  tran 50p 480n
end
let tlevel = v(level_time)[0]

* least VDS - Vdsat of each device over the five levels
let m1 = abs(@m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vds]) - abs(@m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vdsat])
let m2 = abs(@m.xfvf.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfvf.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let m3 = abs(@m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let mib1 = abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat])
let mib2 = abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])
let m1_all = vector(5)
let m2_all = vector(5)
let m3_all = vector(5)
let ib1_all = vector(5)
let ib2_all = vector(5)
let k = 0
while k < 5
  let stop = (k + 2)*tlevel
  let start = stop - 30e-9
  meas tran vr avg v(vring) from=$&start to=$&stop
  meas tran a1 min m1 from=$&start to=$&stop
  meas tran a2 min m2 from=$&start to=$&stop
  meas tran a3 min m3 from=$&start to=$&stop
  meas tran a4 min mib1 from=$&start to=$&stop
  meas tran a5 min mib2 from=$&start to=$&stop
  let m1_all[k] = 1e3*a1
  let m2_all[k] = 1e3*a2
  let m3_all[k] = 1e3*a3
  let ib1_all[k] = 1e3*a4
  let ib2_all[k] = 1e3*a5
  let k = k + 1
  echo "vring at $&stop s: $&vr V"
end
let m1_mv = vecmin(m1_all)
let m2_mv = vecmin(m2_all)
let m3_mv = vecmin(m3_all)
let ib1_mv = vecmin(ib1_all)
let ib2_mv = vecmin(ib2_all)
let headroom_mv = m1_mv
if m2_mv < headroom_mv
  let headroom_mv = m2_mv
end
if m3_mv < headroom_mv
  let headroom_mv = m3_mv
end
if ib1_mv < headroom_mv
  let headroom_mv = ib1_mv
end
if ib2_mv < headroom_mv
  let headroom_mv = ib2_mv
end
echo "m1_mv = $&m1_mv"
echo "m2_mv = $&m2_mv"
echo "m3_mv = $&m3_mv"
echo "ib1_mv = $&ib1_mv"
echo "ib2_mv = $&ib2_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
