* Core at nine DC inputs for the model: vring, ring frequency and, at mid-scale, the
* time of every tap and tap-clock edge
.param slow=0
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ib vdda ibias dc 40u
rib vdda ibias 10meg
cib ibias 0 2p

* run, as the logic gives it after en
vrun run_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrun run_src run 1k
vslow slow_src 0 0
rslow slow_src slow 1k

xcore vdda 0 vin ibias slow run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 core

* tap clock buffers and loads, as in the converter
xtb0 ck0 0 0 vddd vddd tck0 sky130_fd_sc_hd__clkbuf_2
ctl0 tck0 0 27f
xtb1 ck1 0 0 vddd vddd tck1 sky130_fd_sc_hd__clkbuf_2
ctl1 tck1 0 27f
xtb2 ck2 0 0 vddd vddd tck2 sky130_fd_sc_hd__clkbuf_2
ctl2 tck2 0 27f
xtb3 ck3 0 0 vddd vddd tck3 sky130_fd_sc_hd__clkbuf_2
ctl3 tck3 0 27f
xtb4 ck4 0 0 vddd vddd tck4 sky130_fd_sc_hd__clkbuf_2
ctl4 tck4 0 27f
xtb5 ck5 0 0 vddd vddd tck5 sky130_fd_sc_hd__clkbuf_2
ctl5 tck5 0 27f
xtb6 ck6 0 0 vddd vddd tck6 sky130_fd_sc_hd__clkbuf_2
ctl6 tck6 0 27f
xtb7 ck7 0 0 vddd vddd tck7 sky130_fd_sc_hd__clkbuf_2
ctl7 tck7 0 27f
xtb8 ck8 0 0 vddd vddd tck8 sky130_fd_sc_hd__clkbuf_2
ctl8 tck8 0 27f
xtb9 ck9 0 0 vddd vddd tck9 sky130_fd_sc_hd__clkbuf_2
ctl9 tck9 0 27f
xtb10 ck10 0 0 vddd vddd tck10 sky130_fd_sc_hd__clkbuf_2
ctl10 tck10 0 27f

* nine levels over full scale, the converter's five DC inputs among them
.param tstart=100n tlevel=130n
.param vstep={(vin_high - vin_low) / 8}
vin vin_src 0 pwl(0 {vin_low} {tstart + tlevel} {vin_low}
+ {tstart + 1 * tlevel + 1n} {vin_low + 1 * vstep} {tstart + 2 * tlevel} {vin_low + 1 * vstep}
+ {tstart + 2 * tlevel + 1n} {vin_low + 2 * vstep} {tstart + 3 * tlevel} {vin_low + 2 * vstep}
+ {tstart + 3 * tlevel + 1n} {vin_low + 3 * vstep} {tstart + 4 * tlevel} {vin_low + 3 * vstep}
+ {tstart + 4 * tlevel + 1n} {vin_low + 4 * vstep} {tstart + 5 * tlevel} {vin_low + 4 * vstep}
+ {tstart + 5 * tlevel + 1n} {vin_low + 5 * vstep} {tstart + 6 * tlevel} {vin_low + 5 * vstep}
+ {tstart + 6 * tlevel + 1n} {vin_low + 6 * vstep} {tstart + 7 * tlevel} {vin_low + 6 * vstep}
+ {tstart + 7 * tlevel + 1n} {vin_low + 7 * vstep} {tstart + 8 * tlevel} {vin_low + 7 * vstep}
+ {tstart + 8 * tlevel + 1n} {vin_high})
rsrc vin_src vin 1k
.csparam tstart={tstart}
.csparam tlevel={tlevel}
.csparam vin_low={vin_low}
.csparam vstep={vstep}
.csparam supply={vdd}

.control
set num_threads=1
save vin xcore.vring xcore.xring.tap0 xcore.xring.tap1 xcore.xring.tap2 xcore.xring.tap3
+ xcore.xring.tap4 xcore.xring.tap5 xcore.xring.tap6 xcore.xring.tap7 xcore.xring.tap8
+ xcore.xring.tap9 xcore.xring.tap10 tck0 tck1 tck2 tck3 tck4 tck5 tck6 tck7 tck8 tck9 tck10
* The time step stays under 20 ps. At 50 ps the ring ran 1.1 % slow at fast_hot full
* scale against the converter, whose logic events force finer steps. 20 ps reads 0.13 %
* slow against a 5 ps run and takes half the time of 10 ps.
let tstop = tstart + 9*tlevel
tran 20p $&tstop 0 20p

* levels
* Each level settles for 40 ns, then vring is averaged and 5 periods of the ring's
* tap 0 are timed. The tuning curve is the ring's own, so a shifter that drops edges
* shows up as a difference between the model and the converter.
let vhalf = supply/2
let level = 0
while level < 9
  let from = tstart + level*tlevel + 40n
  let until = tstart + (level + 1)*tlevel
  let vin_level = vin_low + level*vstep
  meas tran vring_level avg v(xcore.vring) from=$&from to=$&until
  let tap_half = vring_level/2
  meas tran first when v(xcore.xring.tap0)=$&tap_half rise=1 td=$&from
  meas tran last when v(xcore.xring.tap0)=$&tap_half rise=6 td=$&from
  let frequency_mhz = 5e-6/(last - first)
  if last > until
    echo "model_ring: 5 periods do not fit in level $&level"
    quit 1
  end
  echo "level $&level $&vin_level $&vring_level $&frequency_mhz" >> levels.txt
  let level = level + 1
end

* edges at mid-scale
* Every tap crosses half of vring and every tap clock half of vddd, from one rise
* of tap 0 on, three times each way.
let from = tstart + 4*tlevel + 40n
let until = tstart + 5*tlevel
meas tran vring_mid avg v(xcore.vring) from=$&from to=$&until
let tap_half = vring_mid/2
meas tran start when v(xcore.xring.tap0)=$&tap_half rise=1 td=$&from
foreach tap 0 1 2 3 4 5 6 7 8 9 10
  foreach count 1 2 3
    meas tran tap_rise when v(xcore.xring.tap$tap)=$&tap_half rise=$count td=$&start
    meas tran tap_fall when v(xcore.xring.tap$tap)=$&tap_half fall=$count td=$&start
    meas tran clock_rise when v(tck$tap)=$&vhalf rise=$count td=$&start
    meas tran clock_fall when v(tck$tap)=$&vhalf fall=$count td=$&start
    let tap_rise_ps = 1e12*(tap_rise - start)
    let tap_fall_ps = 1e12*(tap_fall - start)
    let clock_rise_ps = 1e12*(clock_rise - start)
    let clock_fall_ps = 1e12*(clock_fall - start)
    echo "edge $tap $count $&tap_rise_ps $&tap_fall_ps $&clock_rise_ps $&clock_fall_ps" >> edges.txt
  end
end

.endc
