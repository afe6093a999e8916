NAVE-TALLY follower headroom, bottom to full scale + 5 %

* input range, fixed at tt for vring = 1.00 to 1.35 V
.param vin_bottom=0.009 vin_top=0.360
.param vin_step={(vin_top - vin_bottom)/4}
.param vin_over={vin_bottom + 1.05*(vin_top - vin_bottom)}
.param slow=0

* supplies and bench sources
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vssa ibias 40u
rref ibias vssa 10meg
vsig sig vssa pwl(0 {vin_bottom} 160n {vin_bottom} 161n {vin_bottom + vin_step}
+ 240n {vin_bottom + vin_step} 241n {vin_bottom + 2*vin_step} 320n {vin_bottom + 2*vin_step}
+ 321n {vin_bottom + 3*vin_step} 400n {vin_bottom + 3*vin_step} 401n {vin_over} 480n {vin_over})
rsig sig vin 1k
ven enable vssa pwl(0 0 5n 0 5.1n {vdd})
ren enable en 50
vslow mode vssa {slow*vdd}
rslow mode slow 50

* design
xbias vdda vssa ibias slow ib1 ib2 vb bias
xfvf vdda vssa vin en slow ib1 ib2 vb vring vring fvf

* ring stand-in until spice/ring.spice lands
xring vssa vring ring_standin
.subckt ring_standin vssa vring
x0 t0 vssa vssa vring vring t1 sky130_fd_sc_hd__inv_1
x1 t1 vssa vssa vring vring t2 sky130_fd_sc_hd__inv_1
x2 t2 vssa vssa vring vring t3 sky130_fd_sc_hd__inv_1
x3 t3 vssa vssa vring vring t4 sky130_fd_sc_hd__inv_1
x4 t4 vssa vssa vring vring t5 sky130_fd_sc_hd__inv_1
x5 t5 vssa vssa vring vring t6 sky130_fd_sc_hd__inv_1
x6 t6 vssa vssa vring vring t7 sky130_fd_sc_hd__inv_1
x7 t7 vssa vssa vring vring t8 sky130_fd_sc_hd__inv_1
x8 t8 vssa vssa vring vring t9 sky130_fd_sc_hd__inv_1
x9 t9 vssa vssa vring vring t10 sky130_fd_sc_hd__inv_1
x10 t10 vssa vssa vring vring t0 sky130_fd_sc_hd__inv_1
c0 t0 vssa 8f
c1 t1 vssa 8f
c2 t2 vssa 8f
c3 t3 vssa 8f
c4 t4 vssa 8f
c5 t5 vssa 8f
c6 t6 vssa 8f
c7 t7 vssa 8f
c8 t8 vssa 8f
c9 t9 vssa 8f
c10 t10 vssa 8f
* a short kick takes the odd ring off its metastable point
ikick vssa t0 pulse(0 20u 60n 100p 100p 200p)
.ends

.control
set num_threads=1
save v(vring)
save @m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vdsat]
save @m.xfvf.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
tran 50p 480n

* least VDS - Vdsat of each device over the five levels
let m1 = abs(@m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vds]) - abs(@m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt[vdsat])
let m2 = abs(@m.xfvf.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfvf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m3 = abs(@m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfvf.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let mib1 = abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat])
let mib2 = abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])
let m1_all = vector(5)
let m2_all = vector(5)
let m3_all = vector(5)
let ib1_all = vector(5)
let ib2_all = vector(5)
let k = 0
foreach stop 160e-9 240e-9 320e-9 400e-9 480e-9
  let start = $stop - 30e-9
  meas tran vr avg v(vring) from=$&start to=$stop
  meas tran a1 min m1 from=$&start to=$stop
  meas tran a2 min m2 from=$&start to=$stop
  meas tran a3 min m3 from=$&start to=$stop
  meas tran a4 min mib1 from=$&start to=$stop
  meas tran a5 min mib2 from=$&start to=$stop
  let m1_all[k] = 1e3*a1
  let m2_all[k] = 1e3*a2
  let m3_all[k] = 1e3*a3
  let ib1_all[k] = 1e3*a4
  let ib2_all[k] = 1e3*a5
  let k = k + 1
  echo "vring at $stop s: $&vr V"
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
