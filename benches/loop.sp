NAVE-TALLY follower loop gain, ring running, double injection at force and sense

.include inputs.spice
.param vin_over={vin_low + 1.05*(vin_high - vin_low)}

* Tones are 2.5 MHz multiples, so the 400 ns window holds whole periods of each, and sit
* four times higher in fast mode. The ring's supply ripple lies at 11 and 22 times its
* frequency, far above them.
.param fbase={2.5meg*(4 - 3*slow)}
.param vtone=3m itone=3u

* The follower settles in the operating point, so run only starts the ring.
.param trun=20n

vdda vdda 0 {vdd}
vscale scale 0 {4 - 3*slow}

* one follower with its bias, bench sources, ring and tap clock loads
.subckt follower_loop vdda vssa force vring level=0
iref vssa ibias 40u
rref ibias vssa 10meg
vsig sig vssa {level}
rsig sig vin 1k
vslow mode vssa {slow*vdd}
rslow mode slow 50
vrun start vssa pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50
xbias vdda vssa ibias slow ib1 ib2 vb on bias
xfvf vdda vssa vin on slow ib1 ib2 vb force vring fvf
xring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
xload vdda vssa ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 tap_loads
.ends

* tap clock loads as in the converter
.subckt tap_loads vdda vssa ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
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
.ends

* voltage injection, bottom and full scale + 5 %
xvb vdda 0 fvb svb follower_loop level={vin_low}
xvt vdda 0 fvt svt follower_loop level={vin_over}
vvb1 svb vb1 sin(0 {vtone} {1*fbase})
vvb2 vb1 vb2 sin(0 {vtone} {2*fbase})
vvb3 vb2 vb3 sin(0 {vtone} {3*fbase})
vvb4 vb3 vb4 sin(0 {vtone} {4*fbase})
vvb5 vb4 vb5 sin(0 {vtone} {6*fbase})
vvb6 vb5 vb6 sin(0 {vtone} {8*fbase})
vvb7 vb6 fvb sin(0 {vtone} {12*fbase})
vvt1 svt vt1 sin(0 {vtone} {1*fbase})
vvt2 vt1 vt2 sin(0 {vtone} {2*fbase})
vvt3 vt2 vt3 sin(0 {vtone} {3*fbase})
vvt4 vt3 vt4 sin(0 {vtone} {4*fbase})
vvt5 vt4 vt5 sin(0 {vtone} {6*fbase})
vvt6 vt5 vt6 sin(0 {vtone} {8*fbase})
vvt7 vt6 fvt sin(0 {vtone} {12*fbase})

* current injection, same two inputs
xib vdda 0 fib sib follower_loop level={vin_low}
xit vdda 0 fit sit follower_loop level={vin_over}
vfib fib jib 0
vsib jib sib 0
vfit fit jit 0
vsit jit sit 0
iib1 0 jib sin(0 {itone} {1*fbase})
iib2 0 jib sin(0 {itone} {2*fbase})
iib3 0 jib sin(0 {itone} {3*fbase})
iib4 0 jib sin(0 {itone} {4*fbase})
iib5 0 jib sin(0 {itone} {6*fbase})
iib6 0 jib sin(0 {itone} {8*fbase})
iib7 0 jib sin(0 {itone} {12*fbase})
iit1 0 jit sin(0 {itone} {1*fbase})
iit2 0 jit sin(0 {itone} {2*fbase})
iit3 0 jit sin(0 {itone} {3*fbase})
iit4 0 jit sin(0 {itone} {4*fbase})
iit5 0 jit sin(0 {itone} {6*fbase})
iit6 0 jit sin(0 {itone} {8*fbase})
iit7 0 jit sin(0 {itone} {12*fbase})

.control
set num_threads=1
save v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit) v(xvb.ck0) v(xvt.ck0)
tran 50p 1020n 580n
meas tran ring_bottom_t1 when v(xvb.ck0)=0.8 rise=2
meas tran ring_bottom_t2 when v(xvb.ck0)=0.8 rise=6
meas tran ring_top_t1 when v(xvt.ck0)=0.8 rise=2
meas tran ring_top_t2 when v(xvt.ck0)=0.8 rise=6
let ring_bottom_mhz = 4e-6/(ring_bottom_t2 - ring_bottom_t1)
let ring_top_mhz = 4e-6/(ring_top_t2 - ring_top_t1)
echo "ring_bottom_mhz = $&ring_bottom_mhz"
echo "ring_top_mhz = $&ring_top_mhz"
linearize v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit)
let fbase = 2.5e6*mean(v(scale))

* The analysis window sits inside the stored run, because the first and last points
* of a run with a start time can carry a current spike of several mA.
let window = (time ge 600e-9) and (time lt 1000e-9)
compose harmonic values 1 2 3 4 6 8 12
let pm_all = vector(2)
let fc_all = vector(2)
let side = 0
foreach level bottom top
  if side = 0
    let vf = v(fvb)
    let vs = v(svb)
    let jf = i(vfib)
    let js = i(vsib)
  else
    let vf = v(fvt)
    let vs = v(svt)
    let jf = i(vfit)
    let js = i(vsit)
  end
  let tmag = vector(7)
  let tph = vector(7)
  let k = 0
  while k < 7
    let w = 2*pi*fbase*harmonic[k]
    let cw = cos(w*time)
    let sw = sin(w*time)
    let pvf = mean(vf*cw*window) - j(mean(vf*sw*window))
    let pvs = mean(vs*cw*window) - j(mean(vs*sw*window))
    let pjf = mean(jf*cw*window) - j(mean(jf*sw*window))
    let pjs = mean(js*cw*window) - j(mean(js*sw*window))
    let tv = -pvf/pvs
    let ti = -pjf/pjs
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag[k] = mag(t)
    let phd = 180*ph(t)/pi
    if phd > 0
      let phd = phd - 360
    end
    let tph[k] = phd
    let tm = mag(t)
    let fk = w/(2*pi*1e6)
    echo "$level tone at $&fk MHz: |T| $&tm, phase $&phd deg"
    let k = k + 1
  end
  let found = 0
  let k = 0
  while k < 6
    if found = 0
      if tmag[k] >= 1
        if tmag[k+1] < 1
          let x = ln(tmag[k])/(ln(tmag[k]) - ln(tmag[k+1]))
          let fc_all[side] = fbase*harmonic[k]*(harmonic[k+1]/harmonic[k])^x
          let pm_all[side] = 180 + tph[k] + x*(tph[k+1] - tph[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "error: no unity crossing among the tones at the $level input"
    quit 1
  end
  let side = side + 1
end
let pm_bottom_deg = pm_all[0]
let pm_top_deg = pm_all[1]
let fc_bottom_mhz = fc_all[0]/1e6
let fc_top_mhz = fc_all[1]/1e6
let pm_deg = pm_bottom_deg
if pm_top_deg < pm_deg
  let pm_deg = pm_top_deg
end
echo "fc_bottom_mhz = $&fc_bottom_mhz"
echo "fc_top_mhz = $&fc_top_mhz"
echo "pm_bottom_deg = $&pm_bottom_deg"
echo "pm_top_deg = $&pm_top_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
