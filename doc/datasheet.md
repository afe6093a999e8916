# NAVE-TALLY datasheet

NAVE-TALLY converts one I or Q baseband channel of a SKY130 receiver. The input sets the
supply of an 11-stage ring of kit inverters through a PMOS flipped-voltage follower, and
the logic counts the ring's edges at 22 phases. The count of each sample period is the
raw code, whose quantization error is shaped by 1 - z^-1, and a degree-4 correction
fitted per part removes the ring's bow. doc/design.md describes the circuits.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | input | 0.050 to 0.340 V full scale, from 1 kohm |
| ibias | input | 40 uA. Bias and follower run while it flows; removing it stops the follower and the ring, but the supply current then falls only slowly. The testbenches drive it with 10 Mohm and 2 pF beside the source, and it carries no more than 0.03 mV of the input |
| en | input | high starts conversion, at least 1.3 us after ibias starts to flow |
| slow | input | 1 selects slow mode, changed only while en is low |
| clk | input | sample clock at Fs |
| rst_n | input | asynchronous reset of the logic, released before en rises |
| coef[59:0], mid[11:0], shift[3:0] | input | correction settings of the part, changed only while en is low |
| raw[10:0], raw_valid | output | raw code, one LSB per ring edge, 4 periods after its sample edge |
| dout[15:0], dout_valid | output | corrected code in raw units with 4 fraction bits, 27 periods after raw |
| vdda, vddd | supply | 1.62 to 1.98 V |

coef, mid and shift come from a fit to a DC sweep of the part (doc/design.md, Fit). The
coefficients hold near the temperature of the sweep that made them. Fit the part at the
temperature where it runs, and fit again when that moves. Every figure here fits at its
own corner, and a fit made at one end of the temperature range misses the
specification's 46 dB at the other end. No testbench here fits at one temperature and
converts at another (doc/design.md, Fit).

## Modes

| Mode | Fs | Band | Oversampling ratio | Follower bias |
|---|---|---|---|---|
| fast (slow = 0) | 100 MS/s | 6.25 MHz | 8 | full |
| slow (slow = 1) | 25 MS/s | 1.5625 MHz | 8 | a quarter |

The first valid raw leaves the logic 7.05 to 7.95 sample periods after en rises. The
correction adds 27 periods.

## Performance

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| tone_tt: SNDR after correction, 1.171875 MHz at -6 dBFS, 256 samples | at least 38 dB | 51.9 dB | | | transistors, extracted |
| levels_span: top less bottom mean code, fast mode | at least 32 LSB | 55.6 | 57.8 | 54.3 | transistors, extracted |
| levels_monotonic | 1 | 1 | 1 | 1 | transistors, extracted |
| midscale: largest distance from the mean over 64 samples, worst of both modes and 3 mismatch samples | at most 2 LSB | 1.42 | 1.03 | 1.22 | transistors, extracted |
| startup: periods from en until raw settles within 2 LSB, both modes, three inputs | at most 8 | 8 | 8 | 8 | transistors, extracted |
| loop_pm: follower phase margin, fast / slow mode, worst of bottom and full scale + 5 % | at least 45 deg | 62.1 / 82.0 | 56.5 / 77.9 | 59.8 / 76.9 | transistors, extracted |
| noise: input-referred, 10 kHz to 6.25 MHz, estimated from .noise | at most 50 uVrms | 34.1 | 26.7 | 39.0 | transistors, extracted follower |
| power_tt: analog core, fast mode | at most 3 mW | 0.923 | | | transistors, extracted |
| ring_span: edges per fast sample, top less bottom | at least 32 | 55.6 | 57.9 | 53.4 | transistors, extracted |
| ring_monotonic | 1 | 1 | 1 | 1 | transistors, extracted |
| counter_margin: ring's shortest tap period over the timed period, less one | at least 0 % | 3.8 | 7.2 | 6.7 | transistors, extracted |
| model_fast: SNDR after correction, -3 dBFS, fast mode, worst of 3 samples | at least 46 dB | 51.7 | 49.4 | 53.0 | model |
| model_slow: the same in slow mode | at least 52 dB | 59.2 | 57.1 | 60.3 | model |
| model_agree: model against transistors at five DC inputs, worst of 3 samples | at most 2 % FS | 0.71 | 1.19 | 0.46 | model and transistors |
| model_sfdr_stretch (stretch): SFDR after correction, fast mode | at least 60 dB | 61.3 | 57.1 (missed) | 64.2 | model |
| model_slow_stretch (stretch): slow-mode SNDR | at least 56 dB | 59.2 | 57.1 | 60.3 | model |
| logic_bench: failed checks of 317011 | 0 | 0 | | | logic RTL and model |
| correction: outputs off the fit's arithmetic, 241664 codes in 59 settings | 0 | 0 | | | logic RTL |
| reset: unknown outputs after reset, 365 checks | 0 | 0 | | | logic RTL (Icarus) |
| fit_quartic: coefficient error on a known quartic | at most 1 % | 0.038 | | | Tcl fit |
| fit_truncated: a truncated sweep is refused | 1 | 1 | | | Tcl fit |
| flow_route: routing and antenna violations | 0 | 0 | | | routed logic |
| flow_setup: worst setup slack (ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95) | at least 0 ns | 0.136 (ss), 1.313 (tt), 1.387 (ff) | | | routed logic, OpenSTA, 5 % derate |
| flow_hold: worst hold slack (the same and ff_n40C_1v95) | at least 0 ns | 0.163 (ss), 0.144 (tt), 0.129 (ff), 0.122 (ff, -40 C) | | | routed logic, OpenSTA, 5 % derate |
| phase_spacing (project row): closest pair of the 22 tap-clock edges at mid-scale | at least 0.5 of period/22 | 0.86 | 0.73 | 0.86 | transistors, extracted |
| follower_headroom (project row): least VDS - Vdsat, fast / slow mode | at least 50 mV | 100.7 / 176.3 | 55.3 / 53.8 | 103.0 / 186.9 | transistors, extracted |
| stage_spread (ring configuration) | at most 2.2 % | 1.75 | 1.77 | 1.70 | extracted ring |
| follower_dc_gain (fvf configuration), fast / slow mode | 0.90 to 1.00 | 0.995 / 0.995 | 0.996 / 0.996 | 0.995 / 0.994 | extracted follower |
| twotone_tt (project row): two tones near 5.5 MHz, -3 dBFS together, SNDR after correction | at least 46 dB | 50.0 | 47.7 (`make band`) | 55.2 (`make band`) | transistors, extracted |
| twotone_full_tt (project row): the same two tones at -1 dBFS together | at least 46 dB | 51.6 | 53.7 (`make band`) | 54.7 (`make band`) | transistors, extracted |
| model_twotone (project row): the two tones at -3 dBFS in the model, worst of 3 samples | at least 46 dB | 50.1 | 47.7 | 49.2 | model |
| follower_im2_full / follower_im3_full (project rows): vring's f2 - f1 and 2 f1 - f2 at -1 dBFS together, fast / slow mode | at most -54 dBc | -58.8 / -57.2, -58.6 / -56.8 | -57.3 / -55.8, -57.0 / -56.0 | -59.9 / -61.2, -58.9 / -58.3 | transistors, extracted follower |
| ibias_pin_swing (project row): ibias pin with the -1 dBFS tones, both modes | at most 5 mV | 0.029 | 0.024 | 0.030 | transistors, extracted follower |
| step_periods (project row): raw settled after a full-range step, fast / slow mode | at most 6 | 6 / 5 | 6 / 5 | 5 / 5 | transistors, extracted |
| step_overshoot (project row): vring past its final value, fast / slow mode | at most 30 mV | 70.1 / 46.0 (missed) | 89.4 / 38.3 (missed) | 67.4 / 44.3 (missed) | transistors, extracted |
| step_on (project row): `on` never falls during the steps | 1 | 1 | 1 | 1 | transistors, extracted |

The stretch row for fast-mode SFDR misses at slow_cold in all three mismatch samples
(57.1 to 59.8 dB), and the 9 model values spread from 57.1 to 65.1 dB. In the CI check the
slow-mode step run at fast_hot ran past its 15 minutes while other runs of ours shared the
machine, so its three step rows gave no value there. The run alone gave the figures in the
table (signoff sim of step at fast_hot in slow mode on the tree of commit 22c426d, 5.8 minutes
with other runs beside it), and the testbench now has 30 minutes.

Sources: "extracted" means the drawn follower and ring, extracted with capacitance, with
the bias as a schematic. "Model" means the real-number model with its parameters from
block runs on those netlists at the same corner and mismatch sample. Figures at tt with
no sample number are without mismatch. Every figure in this table comes from the clean-clone CI check of commit 22c426d (`.ci/run` with an empty HOME, 4 of 4 faults caught, SIGNOFF PASS on fvf and ring, and SIGNOFF FAIL on nave_tally because of the step run that timed out),
unless the row names another run.

## Upper band

Two tones of equal amplitude near the top of the band over 256 samples: 5.078125 and
5.859375 MHz in fast mode, so that IM2 (f2 - f1) lands at 0.78 MHz and IM3 (2 f1 - f2)
at 4.30 MHz, and 1.171875 and 1.5625 MHz in slow mode. Figures after correction, with the
correction fitted from the same testbench's transistor DC sweep in the same mode
(twotone testbench, whole converter, drawn follower and ring, schematic bias). The runs are
`make band` at commit f960325 (build/band/twotone and build/band/twotone_slow), whose
design is that of commit 22c426d, and the tt rows also run in CI.

| Mode | Level | Corner | SNDR | SFDR | IM2 | IM3 | SNDR before correction | Before (commit 25c792b or earlier) |
|---|---|---|---|---|---|---|---|---|
| fast | -3 dBFS | tt | 50.0 dB | 53.5 dB | -53.5 dBc | -55.8 dBc | 36.1 dB | 52.9 dB |
| fast | -3 dBFS | slow_cold | 47.7 dB | 49.6 dB | -62.9 dBc | -54.2 dBc | 36.1 dB | 47.1 dB |
| fast | -3 dBFS | fast_hot | 55.2 dB | 56.8 dB | -70.4 dBc | -62.1 dBc | 37.1 dB | 51.4 dB |
| fast | -1 dBFS | tt | 51.6 dB | 52.6 dB | -59.0 dBc | -52.6 dBc | 33.6 dB | 41.0 dB |
| fast | -1 dBFS | slow_cold | 53.7 dB | 53.4 dB | -68.0 dBc | -53.4 dBc | 33.9 dB | 31.3 dB |
| fast | -1 dBFS | fast_hot | 54.7 dB | 56.4 dB | -78.4 dBc | -69.2 dBc | 34.7 dB | |
| slow | -1 dBFS | tt | 57.3 dB | 56.8 dB | -62.5 dBc | -56.8 dBc | 33.3 dB | 42.8 dB at -3 dBFS |

The before figures at -1 dBFS and in slow mode come from the same testbench on the tree of
commit 25c792b (signoff sim, one run each), the others from `make band` and CI at commits
d16f69d and a6e971c. At -3 dBFS and tt the new follower reads 2.9 dB less than the old
one, with IM2 at -53.5 dBc, while every other point gains. At slow_cold and -3 dBFS the
SFDR of 49.6 dB is set by neither product, and the margin over 46 dB stays small there
(signoff/pending).

The follower alone, with the running ring as its load, carries these products on vring
at -1 dBFS together (follower_im2, signoff sim on the tree of commit f960325):

| Mode | tt IM2 / IM3 | slow_cold IM2 / IM3 | fast_hot IM2 / IM3 |
|---|---|---|---|
| fast | -58.8 / -58.6 dBc | -57.3 / -57.0 dBc | -59.9 / -58.9 dBc |
| slow | -57.2 / -56.8 dBc | -55.8 / -56.0 dBc | -61.2 / -58.3 dBc |

The ibias pin swings by 0.02 to 0.03 mV with these tones, and a capacitance of 0 or 5 pF
at the pin moves vring's IM2 at -3 dBFS by 0.005 dB at tt.

One tone at -1 dBFS across the band, 256 samples, after correction (`make band` on the
tree of commit 22c426d; each run's folder is build/band/tone/spec/tone/CORNER_cycles_N_dbfs_-1.0).
The figures before the change are the tt runs of `make band` at commit d16f69d.

| Tone | tt SNDR / SFDR | slow_cold SNDR / SFDR | fast_hot SNDR / SFDR | tt before | Run (cycles in 256 samples) |
|---|---|---|---|---|---|
| 1.171875 MHz | 50.8 / 53.1 dB | 50.4 / 54.5 dB | 54.7 / 59.5 dB | 51.6 / 54.6 dB | 3 |
| 2.734375 MHz | 53.1 / 57.6 dB | 50.5 / 53.6 dB | 52.1 / 53.1 dB | 47.5 / 48.0 dB | 7 |
| 4.296875 MHz | 58.1 / 65.0 dB | 57.5 / 62.7 dB | 56.6 / 62.3 dB | 57.2 / 62.9 dB | 11 |
| 5.859375 MHz | 54.6 / 59.6 dB | 56.8 / 61.5 dB | 60.5 / 65.4 dB | 58.2 / 66.5 dB | 15 |

Above 3.1 MHz the harmonics fall out of the band, so the tone's own SNDR is the
quantizer's. At 2.73 MHz the second harmonic, which read -48.0 dBc after correction with
both earlier followers, now stays under -57.6 dBc at tt, so the tone gains 5.6 dB. We did
not trace which path the new follower removed.

![SNDR and SFDR against input frequency](band.png)

The plot (scripts/band.gp from build/band) draws the single tones of the tree of commit
22c426d and the two-tone runs of commit f960325, whose circuits are the same.

## Full-range steps

Steps from full scale + 5 % to the bottom and back, 1 ns edges at the source through
1 kohm (step testbench, signoff sim on the tree of commit f960325). raw's settling counts
from the first period whose code moves, and the overshoot is vring's excursion past its
final value.

| Mode | Corner | raw settles (row: at most 6 periods) | vring overshoot, falling / rising step (row: at most 30 mV) | `on` |
|---|---|---|---|---|
| fast | tt | 6 periods | 70.1 / 0.4 mV | high |
| fast | slow_cold | 6 periods | 89.4 / 2.3 mV | high |
| fast | fast_hot | 5 periods | 67.4 / 1.0 mV | high |
| slow | tt | 5 periods | 46.0 mV worst | high |
| slow | slow_cold | 5 periods | 38.3 / 9.8 mV | high |
| slow | fast_hot | 5 periods | 44.3 / 17.3 mV | high |

The old follower (commit 25c792b, same testbench) had not settled 16 periods after the
falling step at any corner in fast mode, and overshot by 56.8 to 91.9 mV on the rising
one. The falling step's undershoot still misses the row and is listed in signoff/pending.

## Untrimmed figures

The raw code is untrimmed. Its line and its SFDR before correction are given below
for a -3 dBFS tone in the model (first mismatch sample of each corner, CI check of commit
88cbbe2) and, at tt, for the -6 dBFS tone on transistors (tone testbench, same check).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain, fast mode (LSB/V) | 195.8 (transistors 193.4) | 204.5 | 189.8 |
| offset at vin = 0, fast mode (LSB) | 11.8 (transistors 11.8) | 5.6 | 18.1 |
| gain, slow mode (LSB/V) | 790.6 | 825.8 | 765.8 |
| offset at vin = 0, slow mode (LSB) | 53.6 | 29.1 | 79.0 |
| SFDR before correction, fast mode (dB) | 32.2 (transistors 35.1 at -6 dBFS) | 32.7 | 33.3 |
| SNDR before correction, fast mode (dB) | 32.1 (transistors 35.1 at -6 dBFS) | 32.5 | 33.2 |
| SFDR after correction, fast mode (dB) | 63.8 (transistors 59.7 at -6 dBFS) | 59.2 | 65.1 |

The bow of the ring's tuning curve limits the raw code to about 32 dB, and the fitted
correction takes it past 50 dB at every corner.

## Power and area

| Figure | Value | Source |
|---|---|---|
| Analog core, fast mode, tt | 0.923 mW (0.684 mW before the full-scale follower) | power testbench, CI check of commit 22c426d (before: CI check of commit a6e971c) |
| Analog core, slow mode, tt | 0.712 mW (0.532 mW before) | power testbench with slow = 1, signoff sim on the trees of commits 22c426d and 25c792b |
| Logic at 100 MS/s, tt | 41.1 mW | OpenSTA power report of the routed logic in that check: tap clocks at 368 MHz (the top of the range), Gray bit i toggling at f / 2^(i+1), other nets 0.2 times a clk period |
| Ring with its level shifters | 34.90 x 12.14 um (424 um2) | layout/ring.tcl |
| Follower | 164.0 x 67.3 um (11037 um2) | layout/fvf.tcl |
| Logic, standard cells | 185419 um2, 16692 cells | the flow in that check |

Most of the logic's power and area is the correction, whose four Horner steps take six
registers each to close timing at ss_n40C_1v60.

| Figure of merit, fast mode, tt | Analog core | Core and logic |
|---|---|---|
| Walden, P / (2^ENOB 2 BW) | 192 fJ per step (142 before) | 8.7 pJ per step |
| Schreier, SNDR + 10 log10(BW / P) | 151.8 dB (153.1 before) | 135.2 dB |

Both take the model's 8192-point SNDR at tt of 53.5 dB (-3 dBFS, no mismatch, `make
records` at commit c661686, ENOB 8.59), BW = 6.25 MHz and the analog core's 0.923 mW at tt
in fast mode. The full-scale follower adds 0.239 mW in fast mode, most of it the larger
Ib1 and Ib2 and the ff feed, and 0.180 mW in slow mode, where the 60 uA bleeder adds to a
quarter of the bias.

## Records on the model

`make records` ran the model testbench once at each corner without mismatch and then
the long records (at commit c661686, build/records). In fast mode the fine-ramp INL is the ring's bow
before correction and the quantization residue after it.

| Record | tt | slow_cold | fast_hot |
|---|---|---|---|
| INL before / after correction, fast mode (LSB) | 1.66 / 0.09 | 1.80 / 0.13 | 1.42 / 0.09 |
| INL before / after correction, slow mode (LSB) | 6.64 / 0.22 | 7.21 / 0.44 | 5.63 / 0.23 |
| span over full scale, fast / slow mode (LSB) | 56.4 / 226.0 | 59.0 / 236.1 | 54.8 / 219.2 |
| SNDR before / after correction, 8192 points, fast mode (dB) | 31.9 / 53.5 | 32.5 / 50.2 | 33.1 / 53.8 |
| SFDR after correction, fast mode (dB) | 65.2 | 60.3 | 63.2 |
| SNDR after correction, 8192 points, slow mode (dB) | 59.9 | 57.2 | 61.2 |
| SNDR after correction, fast mode, OSR 4 / 8 / 16 / 32 (dB) | 44.6 / 53.5 / 60.5 / 69.3 | 42.4 / 50.2 / 58.1 / 66.9 | 45.5 / 53.8 / 59.7 / 69.4 |
| SNDR after correction, slow mode, OSR 4 / 8 / 16 / 32 (dB) | 55.2 / 59.9 / 65.7 / 75.2 | 52.6 / 57.2 / 67.4 / 74.9 | 56.0 / 61.2 / 68.8 / 73.8 |

SNDR rises by about 8 dB for each doubling of the oversampling ratio, as first-order
shaped quantization noise should (9 dB in theory).

![Tone spectrum before and after correction](tone_spectrum.png)

![Tuning curves](tuning_curves.png)

![INL before and after correction](inl.png)

## Layouts

The follower and the ring are drawn in Magic (layout/), and the logic is placed and
routed by the stock OpenROAD flow (flow/).

![Follower](fvf_layout.png)

![Ring with its level shifters](ring_layout.png)

![Routed logic, metal 2 to metal 5](logic_layout.png)
