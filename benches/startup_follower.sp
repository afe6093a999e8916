NAVE-TALLY follower start-up: vring after en at three inputs, ring released by run
.include inputs.spice
.include ../spice/core.spice

* en rises at two periods, between clk edges, as in the converter fixture. The logic
* then raises run 300 ps after the second rising clk edge (clk rises at period/2).
.param ten={2*period} trun={ten + 1.5*period + 300p}
.param tstop={ten + 16*period} tfinal={ten + 12*period}

vdda vdda 0 {vdd}

* one core with its bench sources and tap clock loads
.subckt follower_start vdda level=0
ib vdda ibias dc 40u
rib vdda ibias 10meg
vsig sig 0 {level}
rsig sig vin 1k
ven enable 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ren enable en 1k
vslow mode 0 {slow*vdd}
rslow mode slow 1k
vrun start 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50
xcore vdda 0 vin ibias en slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 core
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

xlow vdda follower_start level={vin_low}
xmid vdda follower_start level={vin_mid}
xhigh vdda follower_start level={vin_high}

.csparam ten={ten}
.csparam tstop={tstop}
.csparam tfinal={tfinal}
.tran 50p {tstop}
.control
set num_threads=1
save v(xlow.xcore.vring) v(xmid.xcore.vring) v(xhigh.xcore.vring) v(xlow.run) v(en)
run

* final value from the last four periods, then the last exit from a 5 mV band
let settle_all = vector(3)
let peak_all = vector(3)
let side = 0
foreach input low mid high
  if side = 0
    let vr = v(xlow.xcore.vring)
  end
  if side = 1
    let vr = v(xmid.xcore.vring)
  end
  if side = 2
    let vr = v(xhigh.xcore.vring)
  end
  meas tran final avg vr from=$&tfinal to=$&tstop
  meas tran top max vr from=$&ten to=$&tstop
  let error = abs(vr - final) - 5m
  meas tran leave when error=0 cross=last
  let settle_all[side] = 1e9*(leave - ten)
  let peak_all[side] = top
  let settle_ns = settle_all[side]
  echo "vring_final_$input = $&final"
  echo "vring_settle_ns_$input = $&settle_ns"
  echo "vring_peak_$input = $&top"
  let side = side + 1
end
let vring_settle_ns = vecmax(settle_all)
let vring_peak = vecmax(peak_all)
meas tran run_at when v(xlow.run)=0.9 rise=1
let run_ns = 1e9*(run_at - ten)
echo "vring_settle_ns = $&vring_settle_ns"
echo "vring_peak = $&vring_peak"
echo "run_ns = $&run_ns"
.endc
.end
