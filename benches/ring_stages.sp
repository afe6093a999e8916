NAVE-TALLY ring alone: delay of each stage at mid-scale

* mid-scale vring
* The ring runs at 1.167 V at tt, 1.323 V at slow_cold and 1.030 V at fast_hot (headroom
* runs). vdd tells the corners apart, and vmid is linear in it on each side of tt.
.param vmid = {vdd < 1.8 ? 1.167 + (1.8 - vdd)*0.156/0.18 : 1.167 - (vdd - 1.8)*0.137/0.18}

* supplies and run
vdda vdda 0 {vdd}
vsupply vsupply 0 {vmid}
rsupply vsupply vring 5
vrun runsource 0 pwl(0 0 2n 0 2.1n {vdd})
rrun runsource run 100

xring vdda 0 vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring

* tap clock loads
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
cload0 clk0 0 27f
cload1 clk1 0 27f
cload2 clk2 0 27f
cload3 clk3 0 27f
cload4 clk4 0 27f
cload5 clk5 0 27f
cload6 clk6 0 27f
cload7 clk7 0 27f
cload8 clk8 0 27f
cload9 clk9 0 27f
cload10 clk10 0 27f

.control
set num_threads=1
save vsupply vring xring.tap0 xring.tap1 xring.tap2 xring.tap3 xring.tap4 xring.tap5 xring.tap6
+ xring.tap7 xring.tap8 xring.tap9 xring.tap10

* ring period
* A short run gives the period, and the timed run lasts three periods of settling after
* run and nine more, whatever the corner. These three are made before the first run,
* so that they outlive its plot.
let vhalf = 0
let settled = 0
let tstop = 0
tran 1p 16n 0 2p
let vhalf = v(vsupply)[0]/2
meas tran first when v(xring.tap0)=$&vhalf rise=2 td=2n
meas tran second when v(xring.tap0)=$&vhalf rise=3 td=2n
let period = second - first
let settled = 2.1n + 3*period
let tstop = settled + 9*period
destroy all
tran 1p $&tstop 0 2p

* tap crossings
* An edge leaves tap 0 at lap 1 and is back, inverted, at lap 2. Stage k's delay in a
* lap is the time from its input's crossing to its output's, so every stage is
* timed once per half period, rising and falling in turn.
meas tran start when v(xring.tap0)=$&vhalf rise=1 td=$&settled
* Counting starts 20 ps early, because a measure misses a crossing that falls before
* its first time point. No stage is that fast.
let early = start - 20p
let laps = 16
let stages = 11
let crossing = vector(stages*(laps + 1))
let index = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10
  foreach lap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    meas tran edge when v(xring.tap$tap)=$&vhalf cross=$lap td=$&early
    let crossing[index] = edge
    let index = index + 1
  end
end

* stage delays
let delay = vector(stages)
let stage = 0
while stage < stages
  let total = 0
  let lap = 1
  while lap <= laps
    let here = crossing[stage*(laps + 1) + lap - 1]
    if stage < stages - 1
      let there = crossing[(stage + 1)*(laps + 1) + lap - 1]
    else
      let there = crossing[lap]
    end
    let total = total + there - here
    let lap = lap + 1
  end
  let delay[stage] = total/laps
  let d{$&stage}_ps = delay[stage]*1e12
  print d{$&stage}_ps
  let stage = stage + 1
end
let delay_mean_ps = mean(delay)*1e12
let delay_spread_pct = (vecmax(delay) - vecmin(delay))/mean(delay)*100
print delay_mean_ps delay_spread_pct
.endc
.end
