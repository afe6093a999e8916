* Core with two tones for the model: phasors of vring at f1, f2 and f2 - f1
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
vslow slow_src 0 {slow * vdd}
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

* two tones, -3 dBFS together, on bins of the record
* Bins 3 and 4 of 0.64 us (4.6875 and 6.25 MHz) put f2 - f1 at bin 1 and 2 f1 - f2 at
* bin 2. At tt a 1.28 us record with tones at bins 7 and 8 gave the same kappa within
* 0.1 % for half again the CPU time, and a 20 ps step limit moved it by 0.4 %.
* Slow mode (slow=1) needs tsettle=1.3u and a 2.56 us record, with the tones at bins 3
* and 4 inside its band.
.param record=0.64u tsettle=0.6u bin1=3 bin2=4 tmax=100p
.param f1={bin1 / record} f2={bin2 / record}
.param atone={(vin_high - vin_low) / 2 * 0.70795 / 2}
vmid mid 0 {vin_mid}
vtone1 tone1 mid sin(0 {atone} {f1} 0)
vtone2 vin_src tone1 sin(0 {atone} {f2} 0)
rsrc vin_src vin 1k
.csparam tsettle={tsettle}
.csparam tend={tsettle + record}
.csparam f1={f1}
.csparam f2={f2}
.csparam tmax={tmax}

.control
set num_threads=1
save xcore.vring
let tsave = tsettle - 10n
let tstop = tend + 10n
tran $&tmax $&tstop $&tsave $&tmax
let span = tend - tsettle
let vring = v(xcore.vring)

* phasors
* Each is the integral over the record on the simulator's own time points, so the
* ring's ripple averages out instead of aliasing onto a sampled grid.
let w1 = 2*pi*f1
let w2 = 2*pi*f2
let wd = 2*pi*(f2 - f1)
* A failed meas keeps the value it had, so each starts from a mark that is checked.
foreach name 1 2 d
  let w = w$name
  let cosine = vring*cos(w*time)
  let sine = -vring*sin(w*time)
  let part_re = 1e30
  let part_im = 1e30
  meas tran part_re integ cosine from=$&tsettle to=$&tend
  meas tran part_im integ sine from=$&tsettle to=$&tend
  if part_re > 1e29 | part_im > 1e29
    echo "Error: model_twotone: no phasor at $name"
    quit 1
  end
  let re$name = 2*part_re/span
  let im$name = 2*part_im/span
end
meas tran vring_mean avg vring from=$&tsettle to=$&tend
echo "vring_mean = $&vring_mean"
echo "# f1 f2 f2-f1 (Hz), then re im of vring at each (V)" > phasors.txt
echo "frequencies $&f1 $&f2" >> phasors.txt
echo "f1 $&re1 $&im1" >> phasors.txt
echo "f2 $&re2 $&im2" >> phasors.txt
echo "difference $&red $&imd" >> phasors.txt
.endc
