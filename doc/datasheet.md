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
| ibias | input | 40 uA. Bias and follower run while it flows, and removing it powers the core down |
| en | input | high starts conversion, at least 1.3 us after ibias starts to flow |
| slow | input | 1 selects slow mode, changed only while en is low |
| clk | input | sample clock at Fs |
| rst_n | input | asynchronous reset of the logic, released before en rises |
| coef[59:0], mid[11:0], shift[3:0] | input | correction settings of the part, changed only while en is low |
| raw[10:0], raw_valid | output | raw code, one LSB per ring edge, 4 periods after its sample edge |
| dout[15:0], dout_valid | output | corrected code in raw units with 4 fraction bits, 27 periods after raw |
| vdda, vddd | supply | 1.62 to 1.98 V |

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
| tone_tt: SNDR after correction, 1.171875 MHz at -6 dBFS, 256 samples | at least 38 dB | 48.7 dB | | | transistors, extracted |
| levels_span: top less bottom mean code, fast mode | at least 32 LSB | 55.7 | 57.7 | 54.3 | transistors, extracted |
| levels_monotonic | 1 | 1 | 1 | 1 | transistors, extracted |
| midscale: largest distance from the mean over 64 samples, worst of both modes and 3 mismatch samples | at most 2 LSB | 1.25 | 1.14 | 1.27 | transistors, extracted |
| startup: periods from en until raw settles within 2 LSB, both modes, three inputs | at most 8 | 8 | 8 | 8 | transistors, extracted |
| loop_pm: follower phase margin, fast / slow mode, worst of bottom and full scale + 5 % | at least 45 deg | 56.6 / 54.1 | 50.6 / 53.7 | 53.0 / 53.9 | transistors, extracted |
| noise: input-referred, 10 kHz to 6.25 MHz, estimated from .noise | at most 50 uVrms | 26.6 | 21.2 | 30.4 | transistors, extracted follower |
| power_tt: analog core, fast mode | at most 3 mW | 0.684 | | | transistors, extracted |
| ring_span: edges per fast sample, top less bottom | at least 32 | 55.5 | 57.1 | 53.5 | transistors, extracted |
| ring_monotonic | 1 | 1 | 1 | 1 | transistors, extracted |
| counter_margin: ring's shortest tap period over the timed period, less one | at least 0 % | 4.3 | 8.2 | 7.1 | transistors, extracted |
| model_fast: SNDR after correction, -3 dBFS, fast mode, worst of 3 samples | at least 46 dB | 52.0 | 49.1 | 52.5 | model |
| model_slow: the same in slow mode | at least 52 dB | 59.1 | 56.2 | 61.0 | model |
| model_agree: model against transistors at five DC inputs, worst of 3 samples | at most 2 % FS | 0.30 | 1.30 | 0.35 | model and transistors |
| model_sfdr_stretch (stretch): SFDR after correction, fast mode | at least 60 dB | 62.1 | 58.7 (missed) | 61.6 | model |
| model_slow_stretch (stretch): slow-mode SNDR | at least 56 dB | 59.1 | 56.2 | 61.0 | model |
| logic_bench: failed checks of 317011 | 0 | 0 | | | logic RTL and model |
| correction: outputs off the fit's arithmetic, 241664 codes in 59 settings | 0 | 0 | | | logic RTL |
| reset: unknown outputs after reset, 365 checks | 0 | 0 | | | logic RTL (Icarus) |
| fit_quartic: coefficient error on a known quartic | at most 1 % | 0.038 | | | Tcl fit |
| fit_truncated: a truncated sweep is refused | 1 | 1 | | | Tcl fit |
| flow_route: routing and antenna violations | 0 | 0 | | | routed logic |
| flow_setup: worst setup slack (ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95) | at least 0 ns | 0.136 (ss), 1.313 (tt), 1.387 (ff) | | | routed logic, OpenSTA, 5 % derate |
| flow_hold: worst hold slack (the same and ff_n40C_1v95) | at least 0 ns | 0.163 (ss), 0.144 (tt), 0.129 (ff), 0.122 (ff, -40 C) | | | routed logic, OpenSTA, 5 % derate |
| phase_spacing (project row): closest pair of the 22 tap-clock edges | at least 0.5 of period/22 | 0.87 | 0.71 | 0.87 | transistors, extracted |
| follower_headroom (project row): least VDS - Vdsat, fast / slow mode | at least 50 mV | 159.3 / 219.4 | 56.1 / 63.9 | 166.1 / 233.4 | transistors, extracted |
| stage_spread (ring configuration) | at most 2.2 % | 1.75 | 1.77 | 1.70 | extracted ring |
| follower_dc_gain (fvf configuration), both modes | 0.90 to 1.00 | 0.995 | 0.996 | 0.994 | extracted follower |
| twotone_tt (project row): two tones near 5.5 MHz, -3 dBFS together, SNDR after correction | at least 46 dB | 52.9 | 47.1 (`make band-twotone`) | 51.4 (`make band-twotone`) | transistors, extracted |
| model_twotone (project row): the same two tones in the model, worst of 3 samples | at least 46 dB | 49.9 | 48.0 | 50.4 | model |

The stretch row for fast-mode SFDR misses at slow_cold in two of three mismatch samples
(58.7 and 58.8 dB), and the 9 model values spread from 58.7 to 65.5 dB.

Sources: "extracted" means the drawn follower and ring, extracted with capacitance, with
the bias as a schematic. "Model" means the real-number model with its parameters from
block runs on those netlists at the same corner and mismatch sample. Figures at tt with
no sample number are without mismatch. Every figure in this table comes from the clean-clone CI check of commit a6e971c (`.ci/run` with an empty HOME, SIGNOFF PASS on all three configurations),
unless the row names another run.

## Upper band

Two tones of equal amplitude near the top of the band, -3 dBFS together, over 256
samples in fast mode: 5.078125 and 5.859375 MHz, so that IM2 (f2 - f1) lands at
0.78 MHz and IM3 (2 f1 - f2) at 4.30 MHz. Figures after correction, with the correction
fitted from the same testbench's transistor DC sweep (twotone testbench, whole converter,
drawn follower and ring, schematic bias).

| Corner | SNDR | SFDR | IM2 | IM3 | SNDR before correction | Source |
|---|---|---|---|---|---|---|
| tt | 52.9 dB | 54.5 dB | -56.7 dBc | -54.5 dBc | 35.5 dB | CI check of commit a6e971c (project row twotone_tt) |
| slow_cold | 47.1 dB | 47.8 dB | -55.6 dBc | -47.8 dBc | 35.3 dB | `make band-twotone` at commit d16f69d |
| fast_hot | 51.4 dB | 55.6 dB | -70.2 dBc | -57.8 dBc | 36.7 dB | `make band-twotone` at commit d16f69d |

Before the follower's feedforward, the same testbench read 38.1 dB at tt (IM2 -35.3
dBc, build of commit 7b2c19e) and 40.6 dB at slow_cold (IM2 -38.0 dBc, the old follower
netlist in a run by hand). The IM3 left at slow_cold is larger after correction than
before it (-50.1 dBc), and it is not the follower's: vring carries IM3 at -66.8 dBc there
(follower_im2).

One tone at -1 dBFS across the band, tt, 256 samples, after correction (`make band` at
commit d16f69d; each run's folder is build/band/tone/spec/tone/tt_cycles_N_dbfs_-1.0):

| Tone | SNDR | SFDR | SNDR before correction | Run (cycles in 256 samples) |
|---|---|---|---|---|
| 1.171875 MHz | 51.6 dB | 54.6 dB | 29.9 dB | 3 |
| 2.734375 MHz | 47.5 dB | 48.0 dB | 30.9 dB | 7 |
| 4.296875 MHz | 57.2 dB | 62.9 dB | 57.5 dB | 11 |
| 5.859375 MHz | 58.2 dB | 66.5 dB | 58.0 dB | 15 |

Above 3.1 MHz the harmonics fall out of the band, so the tone's own SNDR is the
quantizer's. At 2.73 MHz the second harmonic lands at 5.47 MHz and reads -48.0 dBc after
correction. The old follower gave the same there (47.8 dB SNDR, SFDR 48.3 dB, one run by
hand at commit d16f69d with the old follower netlist), so this harmonic is not the Miller
path that the feedforward removes. It is listed in signoff/pending.

![SNDR and SFDR against input frequency](band.png)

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
| Analog core, fast mode, tt | 0.684 mW | power testbench, CI check of commit a6e971c |
| Logic at 100 MS/s, tt | 41.1 mW | OpenSTA power report of the routed logic in that check: tap clocks at 368 MHz (the top of the range), Gray bit i toggling at f / 2^(i+1), other nets 0.2 times a clk period |
| Ring with its level shifters | 34.90 x 12.14 um (424 um2) | layout/ring.tcl |
| Follower | 232.9 x 67.3 um (15676 um2) | layout/fvf.tcl |
| Logic, standard cells | 185419 um2, 16692 cells | the flow in that check |

Most of the logic's power and area is the correction, whose four Horner steps take six
registers each to close timing at ss_n40C_1v60.

| Figure of merit, fast mode, tt | Analog core | Core and logic |
|---|---|---|
| Walden, P / (2^ENOB 2 BW) | 142 fJ per step | 8.7 pJ per step |
| Schreier, SNDR + 10 log10(BW / P) | 153.1 dB | 135.2 dB |

Both take the model's 8192-point SNDR at tt of 53.5 dB (-3 dBFS, no mismatch, `make
records` at commit c661686, ENOB 8.59) and BW = 6.25 MHz. The slow mode's power was not
measured.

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
