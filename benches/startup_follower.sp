NAVE-TALLY follower power-up from ibias, run, and power-down
.param slow=0
.include inputs.spice
.include ../spice/core.spice

* ibias flows from tbias and is removed at tdown. The held cores get run at trun,
* after their power-up. The joint cores get run two clk edges after tbias, as if en
* had risen with ibias, and lose it again at trun to save simulation time.
.param tbias=10n tpower={slow > 0.5 ? 1400n : 400n}
.param trun={tbias + tpower} tjoint={tbias + 1.5*period + 300p}
.param tdown={trun + 8*period} tstop={tdown + 200n}

vdda vdda 0 {vdd}

* one core on its own metered supply, with its bench sources and tap clock loads
.subckt follower_start vdda level=0 release=1 halt=1
vmeter vdda supply 0
ib vdda ibias pwl(0 0 {tbias} 0 {tbias + 1n} 40u {tdown} 40u {tdown + 1n} 0)
rib vdda ibias 10meg
cib ibias 0 2p
vsig sig 0 {level}
rsig sig vin 1k
vslow mode 0 {slow*vdd}
rslow mode slow 1k
vrun start 0 pwl(0 0 {release} 0 {release + 100p} {vdd} {halt} {vdd} {halt + 100p} 0)
rrun start run 50
xcore supply 0 vin ibias slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 core
xb0 ck0 0 0 vdda vdda t0 sky130_fd_sc_hd__clkbuf_2
xb1 ck1 0 0 vdda vdda t1 sky130_fd_sc_hd__clkbuf_2
xb2 ck2 0 0 vdda vdda t2 sky130_fd_sc_hd__clkbuf_2
xb3 ck3 0 0 vdda vdda t3 sky130_fd_sc_hd__clkbuf_2
xb4 ck4 0 0 vdda vdda t4 sky130_fd_sc_hd__clkbuf_2
xb5 ck5 0 0 vdda vdda t5 sky130_fd_sc_hd__clkbuf_2
xb6 ck6 0 0 vdda vdda t6 sky130_fd_sc_hd__clkbuf_2
xb7 ck7 0 0 vdda vdda t7 sky130_fd_sc_hd__clkbuf_2
xb8 ck8 0 0 vdda vdda t8 sky130_fd_sc_hd__clkbuf_2
xb9 ck9 0 0 vdda vdda t9 sky130_fd_sc_hd__clkbuf_2
xb10 ck10 0 0 vdda vdda t10 sky130_fd_sc_hd__clkbuf_2
c0 t0 0 27f
c1 t1 0 27f
c2 t2 0 27f
c3 t3 0 27f
c4 t4 0 27f
c5 t5 0 27f
c6 t6 0 27f
c7 t7 0 27f
c8 t8 0 27f
c9 t9 0 27f
c10 t10 0 27f
.ends

xlow vdda follower_start level={vin_low} release={trun} halt={tstop + 1n}
xmid vdda follower_start level={vin_mid} release={trun} halt={tstop + 1n}
xhigh vdda follower_start level={vin_high} release={trun} halt={tstop + 1n}
xlow_joint vdda follower_start level={vin_low} release={tjoint} halt={trun}
xhigh_joint vdda follower_start level={vin_high} release={tjoint} halt={trun}

.csparam period={period}
.csparam tbias={tbias}
.csparam trun={trun}
.csparam tdown={tdown}
.csparam tstop={tstop}
.tran 50p {tstop}
.control
set num_threads=1
save v(xlow.xcore.vring) v(xmid.xcore.vring) v(xhigh.xcore.vring)
save v(xlow_joint.xcore.vring) v(xhigh_joint.xcore.vring)
save v(xlow.xcore.ib2) v(xmid.xcore.ib2) v(xhigh.xcore.ib2)
save v.xlow.vmeter#branch v.xmid.vmeter#branch v.xhigh.vmeter#branch
run

* Windows: off before tbias, held over 40 ns before trun, running over the four
* periods before tdown, off again over the last 20 ns.
let held_from = trun - 40n
let run_from = tdown - 4*period
let droop_to = trun + 4*period
let off_from = tstop - 20n
let z_at = tbias - 1n
let power_settle_all = vector(3)
let peak_all = vector(5)
let overshoot_all = vector(3)
let droop_all = vector(3)
let rise_all = vector(3)
let running_ua_all = vector(3)
let recover_all = vector(3)
let running_all = vector(3)
let standby_all = vector(3)
let off_all = vector(3)
let vring_off_all = vector(3)
let z_off_all = vector(3)
let side = 0
foreach input low mid high
  if side = 0
    let vr = v(xlow.xcore.vring)
    let z = v(xlow.xcore.ib2)
    let idd = v.xlow.vmeter#branch
  end
  if side = 1
    let vr = v(xmid.xcore.vring)
    let z = v(xmid.xcore.ib2)
    let idd = v.xmid.vmeter#branch
  end
  if side = 2
    let vr = v(xhigh.xcore.vring)
    let z = v(xhigh.xcore.ib2)
    let idd = v.xhigh.vmeter#branch
  end

  * off from the operating point
  meas tran off_start avg idd from=0 to=$&tbias
  meas tran vring_start find vr at=$&z_at
  meas tran z_start find z at=$&z_at

  * power-up with the ring held
  meas tran held avg vr from=$&held_from to=$&trun
  meas tran top max vr from=$&tbias to=$&trun
  meas tran standby avg idd from=$&held_from to=$&trun
  let error = abs(vr - held) - 5m
  meas tran leave when error=0 cross=last from=$&tbias to=$&trun
  let power_settle_all[side] = 1e9*(leave - tbias)
  let peak_all[side] = top
  let overshoot_all[side] = 1e3*(top - held)
  let standby_all[side] = 1e6*standby

  * droop at run, then periods until each one-period mean is within 3 mV of the end
  meas tran running avg vr from=$&run_from to=$&tdown
  meas tran bottom min vr from=$&trun to=$&droop_to
  meas tran crest max vr from=$&trun to=$&droop_to
  meas tran running_current avg idd from=$&run_from to=$&tdown
  let running_all[side] = running
  let droop_all[side] = 1e3*(held - bottom)
  let rise_all[side] = 1e3*(crest - held)
  let running_ua_all[side] = 1e6*running_current
  let recovered = 0
  let k = 0
  while k < 8
    let a = trun + k*period
    let b = a + period
    meas tran window avg vr from=$&a to=$&b
    if abs(window - running) > 3m
      let recovered = k + 1
    end
    let k = k + 1
  end
  let recover_all[side] = recovered

  * off again after ibias is removed
  meas tran off_end avg idd from=$&off_from to=$&tstop
  meas tran vring_end avg vr from=$&off_from to=$&tstop
  let off_all[side] = 1e9*max(off_start, off_end)
  let vring_off_all[side] = max(vring_start, vring_end)
  let z_off_all[side] = z_start

  echo "vring_held_$input = $&held"
  echo "vring_running_$input = $&running"
  let value = power_settle_all[side]
  echo "power_settle_ns_$input = $&value"
  let value = overshoot_all[side]
  echo "overshoot_mv_$input = $&value"
  let value = standby_all[side]
  echo "standby_ua_$input = $&value"
  let value = running_ua_all[side]
  echo "running_ua_$input = $&value"
  let value = droop_all[side]
  echo "droop_mv_$input = $&value"
  let value = rise_all[side]
  echo "rise_mv_$input = $&value"
  echo "recover_periods_$input = $&recovered"
  let side = side + 1
end

* ibias and en together: peak, and time until each one-period mean stays within 3 mV
* of the running level of the held core at the same input
let joint_settle_all = vector(2)
let count = floor((trun - tbias)/period)
let side = 0
foreach input low high
  if side = 0
    let vr = v(xlow_joint.xcore.vring)
    let running = running_all[0]
  else
    let vr = v(xhigh_joint.xcore.vring)
    let running = running_all[2]
  end
  meas tran top max vr from=$&tbias to=$&trun
  let peak_all[side + 3] = top
  let settled = 0
  let k = 0
  while k < count
    let a = tbias + k*period
    let b = a + period
    meas tran window avg vr from=$&a to=$&b
    if abs(window - running) > 3m
      let settled = k + 1
    end
    let k = k + 1
  end
  let joint_settle_all[side] = 1e9*settled*period
  let value = joint_settle_all[side]
  echo "joint_settle_ns_$input = $&value"
  echo "joint_peak_$input = $&top"
  let side = side + 1
end

let power_settle_ns = vecmax(power_settle_all)
let joint_settle_ns = vecmax(joint_settle_all)
let vring_peak = vecmax(peak_all)
let overshoot_mv = vecmax(overshoot_all)
let standby_ua = vecmax(standby_all)
let droop_mv = vecmax(droop_all)
let rise_mv = vecmax(rise_all)
let recover_periods = vecmax(recover_all)
let off_na = vecmax(off_all)
let vring_off = vecmax(vring_off_all)
let z_off = vecmin(z_off_all)
echo "power_settle_ns = $&power_settle_ns"
echo "joint_settle_ns = $&joint_settle_ns"
echo "vring_peak = $&vring_peak"
echo "overshoot_mv = $&overshoot_mv"
echo "standby_ua = $&standby_ua"
echo "droop_mv = $&droop_mv"
echo "rise_mv = $&rise_mv"
echo "recover_periods = $&recover_periods"
echo "off_na = $&off_na"
echo "vring_off = $&vring_off"
echo "z_off = $&z_off"
.endc
.end
