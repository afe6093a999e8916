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

The figures below come from the clean-clone check of commit 6a41213 (`.ci/run` with an
empty HOME, which runs `signoff run` on every configuration in signoff/), unless they
name another run.
The follower and the ring with its shifters are drawn, and every row that uses them
simulates their extracted netlists (capacitance only). The bias stays a schematic, so
signoff labels the converter's rows "schematic". The real-number model, the logic benches
and the flow are not built yet, and their rows are open in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Netlists |
|---|---|---|---|---|---|
| tone_tt, SNDR after correction, -6 dBFS | at least 38 dB | 52.1 dB (32.6 dB before correction, SFDR 55.7 dB) | | | extracted core, schematic bias |
| levels_span, fast mode | at least 32 LSB | 62.3 | 64.3 | 61.1 | extracted core, schematic bias |
| levels_monotonic | 1 | 1 | 1 | 1 | extracted core, schematic bias |
| midscale, worst of both modes and 3 mismatch samples | at most 2 LSB | 1.14 | 1.08 | 1.31 | extracted core, schematic bias |
| startup, worst of both modes and three inputs | at most 8 periods | 6 | 6 | 6 | extracted core, schematic bias |
| loop_pm, worst of bottom and full scale + 5 %, fast / slow | at least 45 deg | 59.1 / 51.6 | 59.3 / 50.2 | 55.6 / 52.0 | extracted follower and ring |
| noise, 10 kHz to 6.25 MHz, estimated from .noise | at most 50 uVrms | 26.9 | 21.3 | 30.9 | extracted follower, schematic bias |
| power_tt | at most 3 mW | 0.684 mW | | | extracted core, schematic bias |
| ring_span, fast-mode edges | at least 32 | 62.0 | 63.0 | 60.1 | extracted ring and follower |
| ring_monotonic | 1 | 1 | 1 | 1 | extracted ring and follower |
| counter_margin | at least 0 % | 68.7 | 39.3 | 97.1 | extracted ring and follower |
| phase_spacing (project row), closest of 22 edges | at least 0.5 of period/22 | 0.95 | 0.86 | 0.84 | extracted ring and follower |
| follower_headroom (project row), both modes | at least 50 mV | 158.6 | 55.9 | 165.6 | extracted follower and ring |
| fit_quartic | at most 1 % | 0.038 % | | | none |
| fit_truncated | 1 | 1 | | | none |
| stage_spread (ring configuration) | at most 2.2 % | 1.75 | 1.77 | 1.70 | extracted ring |
| follower_dc_gain (fvf configuration), both modes | 0.90 to 1.00 | 0.995 | 0.996 | 0.994 | extracted follower |

The typical tone's raw line has a gain of 187.4 LSB/V and an offset of 13.4 LSB (tone,
before correction, untrimmed). The margins to the limits at the worst corner are: midscale 0.69 LSB, startup 2 periods,
loop_pm 5.2 deg (slow mode at slow_cold), noise 19.1 uVrms, power 2.3 mW, ring_span 28.1
edges (and 0.1 over the 60-edge target), counter_margin 39.3 %, phase_spacing 0.34 of a
spacing and follower_headroom 5.9 mV. The fvf and ring configurations end in SIGNOFF
PASS with zero DRC errors, an LVS match and their own row. The ring measures 34.90 x
12.14 um (424 um2) and the follower 164.0 x 67.3 um (11037 um2).

Two planted faults are caught in the same check. The bias mirror drawn at minimum length
raises the noise to 91.8 to 129.7 uVrms, and one stage-to-stage wire of the ring drawn
three times longer raises the stage spread to 2.69 to 2.88 %.

Own runs outside CI, with the drawn blocks: the follower rejects vdda ripple by 27.7 dB
at 1 MHz (supply), the midscale spread over ten seeds at slow_cold in fast mode is 0.53
to 1.33 LSB (`make mismatch`), and every block keeps working at the corner crossings
(`make crossings`). doc/design.md gives these runs, the vring range at each corner and
the layouts. The slow-mode loop margin at slow_cold stays under the 52 deg that we aim
at, and is listed in signoff/pending.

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

A 100 ns slice of the whole converter at mid-scale (testbench slice, tt) took 12.6 s of
transient analysis after a 60 ns start in the first landing, with schematic blocks. The
table gives each testbench's runs in the CI check above, with the wall time of each run
while eight ran at once. The drawn follower is simulated with its parallel fingers
merged (doc/design.md), because finger by finger the loop runs passed their 20 minutes.

| Testbench | Runs | Simulated per run | Minutes per run | minutes setting |
|---|---|---|---|---|
| tone | 1 (tt) | 2.1 us staircase, then 2.8 us tone | 12.2 | 40 |
| dclevels | 3 | 1.2 us | 2.3 to 3.3 | 20 |
| midscale | 18 (3 corners, 2 modes, 3 samples) | 0.78 us fast, 3.1 us slow | 1.5 to 8.8 | 20 |
| startup | 6 | 0.74 us fast, 3.0 us slow | 1.3 to 6.7 | 20 |
| loop | 6 | 1.0 us, four loop copies | 8.1 to 9.9 | 20 |
| headroom | 6 | 0.48 us fast, 1.9 us slow | 0.5 to 1.8 | 5 |
| ring | 3 | 1.1 us, core only | 1.0 to 1.3 | 20 |
| power | 1 | 0.2 us | 0.7 | 10 |
| noise | 3 | two .noise | under 0.1 | 5 |
| fit | 1 | none | under 0.1 | 2 |

The runs add up to 186 CPU-minutes. The fvf and ring configurations (DRC, LVS,
extraction, their own rows and the ring's fault) add about two minutes. The whole CI
check, with the build and the project's own tests, took 1805 s on 8 cores. A second
clean-clone check, of commit 891c441, gave the same figures in 1742 s.
