NAVE-TALLY ring and level shifters at nine DC levels

* vring window
* The follower's input device tracks the ring's hvt PMOS, so the vring window for the fixed
* input range moves with the corner (headroom runs: 1.000 V at tt, 1.156 V at slow_cold and
* 0.863 V at fast_hot at the bottom, 0.334 V wide). vdd tells the three corners apart.
* A crossing where vdd does not tell the corner (ff at 1.62 V) sets its bottom in window.
.param window = 0
.param wanted = {window}
.param vbottom = {wanted > 0 ? wanted : (vdd < 1.8 ? 1.000 + (1.80 - vdd)*0.156/0.18 : 1.000 - (vdd - 1.80)*0.137/0.18)}
.param vspan = 0.334
.param level = 0
.param vlevel = {level < 9 ? vbottom + level*vspan/8 : vbottom + 1.05*vspan}

* supplies and run
vdda vdda 0 {vdd}
vring vring 0 {vlevel}
vrun runsource 0 pwl(0 0 1n 0 1.1n {vdd})
rrun runsource run 100

xring vdda 0 vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring

* counter clock loads
* Each tap clock drives a clkbuf_2 into 12 flip-flop clock pins and their wire (25 fF).
xload0 ck0 0 0 vdda vdda clk0 sky130_fd_sc_hd__clkbuf_2
xload1 ck1 0 0 vdda vdda clk1 sky130_fd_sc_hd__clkbuf_2
xload2 ck2 0 0 vdda vdda clk2 sky130_fd_sc_hd__clkbuf_2
xload3 ck3 0 0 vdda vdda clk3 sky130_fd_sc_hd__clkbuf_2
xload4 ck4 0 0 vdda vdda clk4 sky130_fd_sc_hd__clkbuf_2
xload5 ck5 0 0 vdda vdda clk5 sky130_fd_sc_hd__clkbuf_2
xload6 ck6 0 0 vdda vdda clk6 sky130_fd_sc_hd__clkbuf_2
xload7 ck7 0 0 vdda vdda clk7 sky130_fd_sc_hd__clkbuf_2
xload8 ck8 0 0 vdda vdda clk8 sky130_fd_sc_hd__clkbuf_2
xload9 ck9 0 0 vdda vdda clk9 sky130_fd_sc_hd__clkbuf_2
xload10 ck10 0 0 vdda vdda clk10 sky130_fd_sc_hd__clkbuf_2
cload0 clk0 0 25f
cload1 clk1 0 25f
cload2 clk2 0 25f
cload3 clk3 0 25f
cload4 clk4 0 25f
cload5 clk5 0 25f
cload6 clk6 0 25f
cload7 clk7 0 25f
cload8 clk8 0 25f
cload9 clk9 0 25f
cload10 clk10 0 25f

.control
set num_threads=1
save vdda ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
set taps = ( 0 1 2 3 4 5 6 7 8 9 10 )

* tuning curve
* Every level restarts the ring from its hold, so one run per level needs no settling
* between levels. Each run lasts five periods of the level below it, because the
* frequency rises with the level.
let tstop = 200n
let tstep = 50p
set periods = ( )
foreach level 0 1 2 3 4 5 6 7 8 9
  alterparam level = $level
  reset
  tran $&tstep $&tstop
  let vhalf = v(vdda)[0]/2
  meas tran edge_first when v(ck0)=$&vhalf rise=2
  meas tran edge_last when v(ck0)=$&vhalf rise=4
  let period = (edge_last - edge_first)/2
  let f{$level}_ghz = 1/period/1e9
  print f{$level}_ghz
  set periods = ( $periods $&period )

  * mid-scale edge times
  * Both edges of all eleven tap clocks are logged within one period after a rising edge
  * of ck0, so that the 22 phases can be checked for even spacing.
  if $level = 4
    let edge_period = period
    let edge_start = edge_first - period/44
    foreach k $taps
      meas tran rise$k when v(ck$k)=$&vhalf rise=1 td=$&edge_start
      meas tran fall$k when v(ck$k)=$&vhalf fall=1 td=$&edge_start
    end
    print edge_period edge_start
  end

  * shortest tap period at full scale + 5 %
  if $level = 9
    let tap_period_min = period
    foreach k $taps
      meas tran tap_first when v(ck$k)=$&vhalf rise=2
      meas tran tap_second when v(ck$k)=$&vhalf rise=3
      meas tran tap_third when v(ck$k)=$&vhalf rise=4
      if tap_second - tap_first < tap_period_min
        let tap_period_min = tap_second - tap_first
      end
      if tap_third - tap_second < tap_period_min
        let tap_period_min = tap_third - tap_second
      end
    end
    set shortest = "$&tap_period_min"
  end

  let tstop = 2n + 5*period
  let tstep = period/400
  destroy all
end

* figures
let monotonic = 1
let previous = 0
let index = 0
foreach period $periods
  let frequency = 1/$period/1e9
  if index = 0
    let fmin_ghz = frequency
  end
  if index = 8
    let fmax_ghz = frequency
  end
  if index < 9
    if frequency <= previous
      let monotonic = 0
    end
  end
  let previous = frequency
  let index = index + 1
end
let span_edges = 22*10*(fmax_ghz - fmin_ghz)
let tmin_ns = $shortest*1e9
let slow_counts_max = 40/tmin_ns
print monotonic span_edges fmin_ghz fmax_ghz tmin_ns slow_counts_max
.endc
.end
