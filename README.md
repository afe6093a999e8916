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

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, which is installed on this machine
with ngspice 45, xschem, Verilator, Icarus Verilog and the SKY130 PDK under $PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failed only on rows listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the logic, then converts the typical tone on transistors and prints its SNDR |
| `make test` | builds, runs the project's own tests and the cosim check, then `signoff run` on signoff/nave_tally.toml, and prints signoff/pending |
| `make headroom` | the follower headroom sweep at slow_cold and fast_hot |

CI (`.ci/run`) installs what it needs and calls `make test`.

TIMING_TABLE
