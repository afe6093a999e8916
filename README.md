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

Every figure below is from the whole `signoff run` of the CI check on a clean clone
(23.5 minutes on 8 cores) and is a schematic figure: nothing is drawn yet, so no figure
is extracted, and the real-number model is not built yet. The specification's rows on the
model, the logic benches and the flow are open in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| tone_tt, SNDR after correction, -6 dBFS | at least 38 dB | 52.1 dB (33.9 dB before correction, SFDR 58.1 dB) | | | tone |
| levels_span, fast mode | at least 32 LSB | 78.0 | 81.4 | 75.9 | dclevels |
| levels_monotonic | 1 | 1 | 1 | 1 | dclevels |
| midscale, worst of both modes and 3 mismatch samples | at most 2 LSB | 1.31 | 1.48 | 1.31 | midscale |
| startup, worst of both modes and three inputs | at most 8 periods | 6 | 6 | 6 | startup |
| loop_pm, worst of bottom and full scale + 5 %, fast / slow | at least 45 deg | 52.2 / 52.6 | 57.5 / 55.6 | 48.4 / 53.2 | loop |
| noise, 10 kHz to 6.25 MHz, estimated from .noise | at most 50 uVrms | 26.8 | 21.2 | 30.6 | noise |
| power_tt | at most 3 mW | 0.649 mW | | | power |
| ring_span, fast-mode edges | at least 32 | 77.8 | 80.5 | 74.4 | ring |
| ring_monotonic | 1 | 1 | 1 | 1 | ring |
| counter_margin | at least 0 % | 36.4 | 10.0 | 59.7 | ring |
| phase_spacing (project row), closest of 22 edges | at least 0.5 of period/22 | 0.82 | 0.89 | 0.85 | ring |
| fit_quartic | at most 1 % | 0.038 % | | | fit |
| fit_truncated | 1 | 1 | | | fit |

The typical tone's raw line has a gain of 225.7 LSB/V and an offset of 16.0 LSB (tone,
before correction, untrimmed). The follower headroom sweep (`make headroom`, an own run)
still finds M2 23 mV short of saturation at slow_cold at full scale + 5 %, which is
listed in signoff/pending.

## Use

The project needs the sign-off command `signoff`, which is installed on this machine
with ngspice 45, xschem, Verilator, Icarus Verilog, Magic, netgen, KLayout
(its Python module in $PYTHON_EXE) and the SKY130 PDK under $PDK_ROOT.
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

CI (`.ci/run`) installs what it needs and calls `make test`.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics: bias, fvf, lshift |
| spice/ | hand-written levels above them: ring, core, logic, adc |
| rtl/ | SystemVerilog logic and the d_cosim wrapper |
| benches/ | ngspice testbenches, named as the figures they print |
| scripts/ | Tcl read-back, statistics, spectrum, loop and noise sums, the correction fit, the finger merge, and the layout pictures (KLayout) |
| tests/ | the project's own tests, their cases, the planted faults and the cosim check |
| flow/ | the periods at which the tap-clock counters are timed |
| layout/ | Magic scripts of the drawn blocks: fvf, ring |
| signoff/ | the sign-off configurations (converter, fvf, ring), the locked limits and the pending list |
| doc/ | design notes, design review findings and design failures |

## Simulation time

A 100 ns slice of the whole converter at mid-scale (testbench slice, tt) took 12.6 s of
transient analysis after a 60 ns start, measured while other runs shared the machine.
The table gives each testbench's runs in the CI check above, with the wall time of each
run while eight ran at once.

| Testbench | Runs | Simulated per run | Minutes per run | minutes setting |
|---|---|---|---|---|
| tone | 1 (tt) | 2.1 us staircase, then 2.8 us tone | 11.3 | 40 |
| dclevels | 3 | 1.2 us | 2.1 to 2.9 | 20 |
| midscale | 18 (3 corners, 2 modes, 3 samples) | 0.78 us fast, 3.1 us slow | 1.3 to 2.1 fast, 5.0 to 8.6 slow | 20 |
| startup | 6 | 0.74 us fast, 3.0 us slow | 1.1 to 1.6 fast, 4.4 to 6.0 slow | 20 |
| loop | 6 | 1.0 us, four loop copies | 4.9 to 7.1 | 20 |
| ring | 3 | 1.1 us, core only | 0.8 to 1.1 | 20 |
| power | 1 | 0.2 us | 0.5 | 10 |
| noise | 3 | .noise | under 0.1 | 5 |
| fit | 1 | none | under 0.1 | 2 |

The runs add up to 154 CPU-minutes. The whole CI check, with the build and the
project's own tests, took 1407 s on 8 cores.
