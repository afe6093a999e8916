# NAVE-TALLY

NAVE-TALLY is a time-mode baseband ADC for one I or Q channel of a SKY130 receiver. The
analog input sets the supply of an 11-stage ring of kit inverters through a folded PMOS
flipped-voltage follower. Every tap drives a level shifter, and each shifter's clock
feeds a rising-edge and a falling-edge 6-bit Gray counter. The logic samples the 22
counts at Fs, differences them and sums them into raw, where one LSB is one ring edge.
The phase left over at a sample edge carries into the next period, so the quantization
error is shaped by 1 - z^-1 ("Time-Mode Analog-to-Digital Conversion Using Standard
Cells", Unnikrishnan and Vesterbacka, Sections II and III). A degree-4 polynomial fitted
per part removes the ring's bow.

```
 vin ──> follower (folded PMOS FVF) ──> vring ──> 11 inv_2 stages ──> taps t0..t10
 ibias ──> bias mirror ──┘  MIM decap on vring     │  t(k), t(k+1)
                                                   v
                              11 cross-coupled level shifters (1.8 V) ──> ck0..ck10
 ─────────────────────────────── logic (SystemVerilog) ┴──────────────────────────────
 22 Gray counters ──> sample register (clk) ──> Gray to binary ──> difference mod 64
 ──> adder tree ──> raw (1 LSB = 1 ring edge) ──> Horner correction ──> dout
```

Fast mode runs at 100 MS/s over a 6.25 MHz band, slow mode at 25 MS/s over 1.5625 MHz
with a quarter of the follower bias. The design and its blocks are described in
[doc/design.md](doc/design.md).

## Results

doc/datasheet.md gives every row of the specification at each corner with its source,
the untrimmed figures, the upper band, power, area, figures of merit and the model's long
records. The figures there come from the clean-clone CI check of commit 22c426d (`.ci/run`
with an empty HOME), unless they name another run. That check ended in SIGNOFF PASS on fvf
and ring and SIGNOFF FAIL on nave_tally, because one step run (fast_hot, slow mode) ran past
its 15 minutes while other simulations of ours shared the machine. The testbench now has
30 minutes, and that run alone met step_periods and step_on (doc/datasheet.md). In short:

| Row | Limit | Worst over the corners | Where |
|---|---|---|---|
| tone_tt, SNDR after correction, -6 dBFS, transistors | at least 38 dB | 51.9 dB (35.8 dB before correction) | tt |
| twotone_tt (project row), two tones near 5.5 MHz, -3 dBFS together, transistors | at least 46 dB | 50.0 dB (IM2 -53.5 dBc, IM3 -55.8 dBc) | tt |
| twotone_full_tt (project row), the same at -1 dBFS together | at least 46 dB | 51.6 dB (IM2 -59.0 dBc, IM3 -52.6 dBc) | tt |
| follower_im2_full, follower_im3_full (project rows), vring at -1 dBFS together | at most -54 dBc | -55.8 dBc | slow_cold, slow mode |
| step_periods / step_overshoot (project rows), full-range steps | at most 6 periods / 30 mV | 6 periods / 89.4 mV (open) | slow_cold, fast mode |
| model_fast / model_slow, SNDR after correction, -3 dBFS | at least 46 / 52 dB | 49.4 / 57.1 dB | slow_cold, mismatch samples |
| model_twotone (project row), two tones, model | at least 46 dB | 47.7 dB | slow_cold, mismatch samples |
| model_agree, model against transistors | at most 2 % FS | 1.19 % FS | slow_cold |
| midscale | at most 2 LSB | 1.42 LSB | tt |
| startup | at most 8 periods | 8 | every corner |
| loop_pm | at least 45 deg | 56.5 deg | slow_cold, fast mode |
| noise, estimated from .noise | at most 50 uVrms | 39.0 uVrms | fast_hot |
| power_tt, analog core | at most 3 mW | 0.923 mW | tt |
| logic_bench, correction, reset | 0 | 0, 0, 0 | |
| flow_route, flow_setup, flow_hold | 0, at least 0, at least 0 | 0, 0.136 ns (ss), 0.122 ns | |

The follower and the ring with its shifters are drawn, and every row that uses them
simulates their extracted netlists (capacitance only). The bias stays a schematic, so
signoff labels the converter's rows "schematic". The stretch row for fast-mode SFDR after
correction misses at slow_cold (57.1 to 59.8 dB in the three mismatch samples against 60 dB).

The follower is built for a receiver's full-scale signal across the band. Its Miller
current is carried by Ib2, which a feedforward capacitor from vin moves through a mirror
of its own, so the follower's sense device keeps a steady current and the bias pin sees
no signal (doc/design.md). Two tones near the top of the band read 47.7 to 55.2 dB after
correction at -3 dBFS together and 51.6 to 54.7 dB at -1 dBFS over the three corners, and
57.3 dB in slow mode at -1 dBFS at tt (`make band`, doc/datasheet.md). After a full-range
step raw settles within 6 periods, but vring still undershoots by up to 89 mV on the
falling step against the 30 mV that the project row step_overshoot allows
(signoff/pending).

Planted faults caught in CI: the bias mirror drawn at minimum length (noise), a ring wire
drawn three times longer (stage spread, ring configuration), a binary tap counter (logic
testbench), the output clamp lost (correction testbench) and a difference register left
out of the reset (reset testbench). The shifter with standard-threshold pull-downs, which
moves the model's agreement with the transistors, runs with `signoff run --release` only
(signoff/pending).

Own runs outside CI: the follower's supply rejection (supply), the midscale spread over
ten seeds (`make mismatch`) and the corner crossings (`make crossings`), all from the
first landings, the band sweep (`make band`), the follower's products with 0 and 5 pF on
ibias (follower_im2 with `--at cbias`) and the slow-mode core power, all described in
doc/design.md and doc/datasheet.md.

## Use

The project needs the sign-off command `signoff`, which is installed on this machine
with ngspice 45, xschem, Verilator, Icarus Verilog, Magic, netgen, KLayout
(its Python module in $PYTHON_EXE), OpenROAD-flow-scripts under $FLOW_HOME with Yosys,
OpenROAD and OpenSTA, and the SKY130 PDK under $PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failed only on rows listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the layouts and the logic, then converts the typical tone on transistors and prints its SNDR |
| `make test` | builds, runs the project's own tests and the cosim check, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the follower and the ring in Magic (build/gds) |
| `make layout-png` | writes doc/fvf_layout.png and doc/ring_layout.png from the GDS |
| `make headroom` | the follower headroom sweep at slow_cold and fast_hot |
| `make crossings` | each block's shortest testbench at the corner crossings |
| `make mismatch` | mid-scale spread over ten fixed mismatch seeds at slow_cold in fast mode |
| `make reltol` | the ring's start and the start-up row at reltol 1e-3 and 1e-4 |
| `make model` | builds the real-number model of the core around the logic in Verilator |
| `make records` | the model testbench at each corner, then the fine-ramp INL, 8192-point spectra and SNDR against oversampling ratio (build/records) |
| `make plots` | the datasheet's plots from build/records (needs gnuplot) |
| `make band` | one tone at -1 dBFS on transistors across the band (bins 3, 7, 11 and 15 of 256 samples) at tt, slow_cold and fast_hot, then `make band-twotone`, the two-tone testbench at -3 and -1 dBFS at the same corners and in slow mode at tt, which can also run alone. Tables go to build/band and the plot to doc/band.png (needs gnuplot) |
| `make flow` | the logic through the stock OpenROAD flow and sign-off timing, and commits the tap-clock latencies to flow/tap_latency.txt |
| `make flow-png` | doc/logic_layout.png from the routed logic |
| `make logic-bench`, `make correction`, `make reset` | the logic testbenches outside signoff |

CI (`.ci/run`) installs what it needs and calls `make test`.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics: bias, fvf, lshift |
| spice/ | hand-written levels above them: ring, core, logic, adc |
| rtl/ | SystemVerilog logic, the d_cosim wrapper and the real-number model of the core (rtl/model) |
| benches/ | ngspice testbenches, named as the figures they print, and the logic testbenches |
| scripts/ | Tcl read-back, statistics, spectrum, loop and noise sums, the correction fit, the model's parameters and records, the finger merge, the layout pictures (KLayout) and the datasheet plots (gnuplot) |
| tests/ | the project's own tests, their cases, the planted faults and the cosim check |
| flow/ | the OpenROAD flow script, its constraints, the tap-clock periods and the tap-clock latencies it measured |
| layout/ | Magic scripts of the drawn blocks: fvf, ring |
| signoff/ | the sign-off configurations (converter, fvf, ring), the locked limits and the pending list |
| doc/ | design notes, design review findings and design failures |

## Simulation time

The table gives each testbench's runs in the CI check of commit 88cbbe2, with the wall
time of each run while eight ran at once. The twotone row and the model's added block run
come from the check of commit a6e971c, which took 2739 s on 8 cores (its spec check 2513 s). The drawn follower is simulated with its
parallel fingers merged (doc/design.md), because finger by finger the loop runs passed
their 20 minutes.

| Testbench | Runs | Minutes per run | minutes setting |
|---|---|---|---|
| flow | 1 | 11.5 (8 threads) | 40 |
| model | 9 (3 corners, 3 samples) | 3.4 to 4.0, plus about 1 for model_twotone (ring levels of 130 ns since commit 22c426d) | 30 |
| tone | 1 (tt) | 13.4 | 40 |
| twotone | 2 (tt, -3 and -1 dBFS) | about 13 each (a slow-mode run for `make band`, about 55) | 100 |
| follower_im2 | 6 (3 corners, 2 modes) | about 4 to 5 alone | 20 |
| step | 6 (3 corners, 2 modes) | 1.2 to 1.6 fast, 4 to 6 slow, with two runs sharing the machine | 30 |
| loop | 6 | 6.4 to 7.3 | 20 |
| midscale | 18 (3 corners, 2 modes, 3 samples) | 1.5 to 2.2 fast, 5.5 to 8.4 slow | 20 |
| startup | 6 | 1.4 to 1.7 fast, 4.8 to 6.1 slow | 20 |
| dclevels | 3 | 2.9 to 3.9 | 20 |
| headroom | 6 | 0.4 to 1.8 | 15 |
| ring | 3 | 0.8 to 0.9 | 20 |
| logic, correction, reset, fit, noise, power | 1 to 3 | under 1 | 2 to 10 |

signoff starts the runs in the order of the specification's rows, so the flow starts
last, 25 minutes into the spec check, and ends it 11.5 minutes later (36 minutes in
all). The faults took 86 s and the fvf and ring configurations about 2 minutes. The
whole check, with the build and the project's own tests, took 2479 s on 8 cores. The
circuit fault on the shifters runs with --release only, because signoff runs a fault's
nine model runs one at a time (about 35 minutes).

The full-scale follower added the rows follower_im2_full, follower_im3_full,
ibias_pin_swing, step_periods, step_overshoot, step_on and twotone_full_tt, 13 runs in
all. The clean-clone check of commit 22c426d took 4361 s from the clone to the end of
`.ci/run` (its spec check 4127 s), but up to five
band runs of ours shared the 8 cores with it, so how long a check takes on a machine of
its own was not measured at this landing. The clean-clone check of commit 9dfe0c7, whose
circuits are the same, ran with no other run of ours beside it and took 4158 s on 8 cores
(its spec check 3908 s); it ended in SIGNOFF OPEN on nave_tally, with step_overshoot the
only row that failed, and SIGNOFF PASS on fvf and ring. The 30 minutes that CI aims at
are not met.
