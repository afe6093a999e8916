# Design failures

Each failure met while building the converter, with its cause and its fix. Figures are
schematic figures from the run named beside them. A limit that is still missed after
three recorded attempts is marked as such, and its row stays in signoff/pending with its
best figure.

## Follower and bias

| What failed | Cause | Fix |
|---|---|---|
| The follower oscillated at about 25 MHz. | Z and vring were two poles near 100 MHz with no compensation. | 3.6 pF Miller capacitor from Z to vring (two MIM units). |
| Phase margin was 40 deg with the Miller capacitor alone. | The pole at the fold node Y and the right-half-plane zero. | 1.2 kohm res_high_po_0p69 in series with the Miller capacitor. |
| The Ib2 mirror units were in triode at fast_hot (-200 mV). | A short lvt M2 needed only about 50 mV of VSG, so Z sat too close to vdda. | M2 lengthened to 1 um and the Ib2 units widened. |
| Start-up attempt 1: vring settled 102 ns (fast) and 359 ns (slow) after en at tt. | The start slews the Miller capacitor through about 1.65 V at M1's 80 uA. | Attempt 2. |
| Start-up attempt 2, a 4x bias boost while en is high and run is low: vring settled 57 ns after en at tt fast, 95 ns at slow_cold fast, 252 ns at tt slow and 391 ns at slow_cold slow (startup_follower). The row startup read 8 to 14 periods, 14 at slow_cold slow (startup, whole signoff run). | The same slew. A boost of Ib1 and Ib2 alone did nothing until Vb was boosted too, and an 8x boost overshot to 1.59 V and stuck there, because Z recharges only at Ib2. | Attempt 3: the follower stays in regulation while en is low, and only the ring starts at en. An ibias-present detector in the bias powers the follower down instead of en. The row then reads 6 periods at every corner in both modes (startup), which is the logic's own latency. |
| The loop bench read 34 deg at the top input at slow_cold fast. | The first and last stored points of a run with a start time carried a current spike of several mA in the injection ammeters. | The run goes from 580 to 1020 ns and the analysis uses 600 to 1000 ns only. |
| M2 had -23 mV of headroom (VDS - Vdsat) at slow_cold with vring at 1.528 V at full scale + 5 % (headroom, own run, first landing). | The hvt M1 is in weak inversion and its VSG rises 155 mV from tt to slow_cold, against the 100 mV in the plan, so M2 was left with 92 mV across it. | Widening the lvt M2 to 800/1 um gave +7 mV, and a standard-Vt M2 of 400/0.5 um +10 mV and of 800/0.5 um +28 mV, because M2 sits near its weak-inversion floor of Vdsat. The fix is a standard-Vt M2 of 1200/0.5 um together with the top of the input range lowered from 0.360 to 0.340 V, which takes vring at slow_cold down to 1.507 V at full scale + 5 %. M2 now has 57 mV at slow_cold in fast mode (headroom, schematic). The standard threshold also gives the Ib2 source 560 mV or more at fast_hot, where the lvt device left it 103 mV. |
| The headroom testbench read 10 mV low on vring at the top in slow mode. | Its 80 ns levels were too short for slow mode's loop, which crosses over near 5 MHz. | Levels of 320 ns in slow mode. |
| The loop margin was 48.4 deg at fast_hot in fast mode, under the 52 deg aimed at for the drawn follower. | The second pole at vring sits near 60 MHz, and the loop crossed over at 21 MHz. | A 1.8 kohm RZ alone gave 52.1 deg, and a third decoupling unit made it worse (46.4 deg), because it lowers the output pole. A third Miller unit (5.4 pF) moves the crossover to 17 MHz and gives 57.6 deg (loop, schematic, fast_hot, fast mode, with the 1200/0.5 um M2). |
| With the larger Miller capacitor, vring took 993 ns to settle after ibias at slow_cold in slow mode, against the 700 ns that the pin table allowed, and startup_follower gave it only 900 ns (review V3). Lengthening the bench's wait made it run past its 10 minutes. | The follower's power-up slews 5.4 pF instead of 3.6 pF from Z's 20 uA. | en must follow ibias by at least 1.3 us. startup_follower waits 1.4 us in slow mode and has 20 minutes. |
| The loop margin in slow mode at slow_cold with vin at the bottom is 50.6 deg on the schematic and 50.8 deg on the drawn follower, under the 52 deg aimed at (review V1); the CI check reads 50.2 deg with the drawn ring as well. | M2's larger gate on Z. A larger RZ in both modes raises slow mode to 56 deg but drops fast mode at slow_cold to 22.5 deg (review run). | None in the follower. With the bottom of the range at 0.050 V (below), vring at the bottom sits higher and the margin there is 53.9 deg (loop, CI check of commit c661686). |
| Simulated finger by finger, the drawn follower made the loop testbench run past its 20 minutes. | Magic extracts each of the 432 fingers as its own device, and the loop testbench holds four followers. | scripts/fingers.tcl merges each group of parallel fingers into one instance and keeps every extracted capacitor. The loop margin at tt agrees with the finger-by-finger netlist within 0.01 deg. |

## Follower at the top of the band

The block figures below come from the follower_im2 testbench (drawn ring, follower netlists
edited from the extracted one, schematic bias, tt, fast mode, tones at 5.08 and 5.86 MHz of
about 50 mV each on vring), and the loop margins from the loop testbench on the same
netlists. Before any change vring carried the difference product at -36.8 dBc, M1 carried
11.6 uA of each tone, and the converter's two-tone SNDR after correction was 38.1 dB at tt
(twotone).

| What failed | Cause | Fix |
|---|---|---|
| Upper band, attempt 1: the three Miller units moved to a shunt capacitor from Z to vdda, six units (10.8 pF). vring's product fell to -52.1 dBc (-51.1 dBc with RZ kept in series), but the loop margin at tt fell to 37.9 deg in fast mode (21.9 deg with RZ), against the row's 45. | Without pole splitting the output pole stays near (gm1 + ring conductance) / C_out, about 45 MHz, and the shunt capacitor sets the crossover at gm2 / Cz, so a 60 deg margin needs about 25 pF, whose own current through M1 would undo most of the gain. | Attempt 2. |
| Upper band, attempt 2: the shunt capacitor with M1 and its current doubled (160 uA, eight segments' width) and M2 widened by half, so that gm1 I1 rises four times. The product reached -54.1 dBc with six units and -53.8 dBc with nine, but the margin fell to 12.8 and 31.5 deg in fast mode. | The larger M1 loads the fold node Y, and the larger gm2 raises the crossover, so the loop needed still more capacitance. With M1 near constant current the residue was no longer M1's curvature. | Attempt 3: keep the Miller compensation and cancel its current in M1 instead. |
| Upper band, attempt 3: Ib1's sink moved into the follower as an NMOS mirror (1:4, fed with 30 uA from the bias, 7.5 uA in slow mode) whose input took a MIM capacitor from vin. The product fell to -53.7 dBc in fast mode and to -50.5 dBc at the top of the slow band (-35.0 dBc before), with 56.4 deg of margin, but the noise row read 48.4, 39.9 and 54.1 uVrms at tt, slow_cold and fast_hot (noise, schematic mirror), against 50. | The mirror's feed passed through three more devices (MN2, MP0 and the PMOS feed), each of whose noise reached Ib1 with a gain of 4 to 6, where the old Ib1 came from the reference with a gain of 3. | Attempt 4: the same capacitor into the bias reference node, which adds no device. |
| Upper band, attempt 4, capacitor size: 2.7 pF from vin to ibias gave -57.0 dBc, 3.6 pF -60.4 dBc and 4.5 pF -58.1 dBc, the last with 0.6 dB of peaking at 5.5 MHz. | Past the best size the feedforward overshoots the Miller current, and its phase, set by the reference node and the Ib2 mirror, no longer matches. | Two MIM units (3.6 pF), the design as built. |
| The typical tone (tone_tt, 1.171875 MHz at -6 dBFS) fell from 52.8 dB to 48.7 dB of SNDR after correction with the feedforward (CI check of commit d16f69d), still above the specification's 38 dB. The same testbench read 52.8 dB on the old follower netlist and 50.2 dB on the explored netlist with CF (runs by hand at tt). | After correction the third harmonic rose from -59.9 to -53.6 dBc and the fifth (bin 15) from -75.0 to -55.9 dBc, while the second fell from -63.7 to -68.1 dBc. The odd harmonics are in the raw code as well, so they come from the core, not the fit. Their path through the feedforward is not found yet. | Not fixed. Listed in signoff/pending (typical_tone_odd_harmonics). |

## Follower at full scale

The block figures below come from follower_im2 at -1 dBFS together (5.08 and 5.86 MHz in
fast mode, 1.17 and 1.56 MHz in slow mode) and the step testbench (fast mode, tt), both on
explored netlists: the drawn follower with the two feedforward units taken out of its
extraction by hand, and the bias as a hand-written netlist of each variant. Before any
change, the follower of commit 25c792b left vring's IM3 at -41.0 dBc at tt and -31.9 dBc at
slow_cold at -1 dBFS, and slow mode's IM2 at -38.3 dBc.

| What failed | Cause | Fix |
|---|---|---|
| Full scale, attempt 1: the feedforward capacitor moved from the bias reference to a mirror of its own that sets Ib2 alone (node ff, Ib2 = 80 uA, L = 1 um units, Ib2 falls by twice CF's current). IM3 fell to -59.4 dBc and the fold node's swing from 64.6 to 4.0 mV, but IM2 read -50.8 dBc at tt. CF of 2.1, 2.7 and 3.3 pF gave -47.0, -50.8 and -53.1 dBc. | M1 still carried 5 to 7 uA of each tone. Each step of CF moved that current at about 50 deg to vring, so part of it (the current that charges Z's capacitance as Z follows the ring's load) is in phase with vring and no capacitor cancels it. M1's curvature squares it. | Attempt 2. |
| Full scale, attempt 2: ff mirror units at L = 0.5 um, Ib2 = 120 uA and Ib1 = 200 uA, CF 3.3 pF. Fast mode read -56.2, -59.2 and -54.5 dBc of IM2 at tt, slow_cold and fast_hot, IM3 -60.9 dBc or better, but slow mode read -49.1, -49.3 and -50.6 dBc, and the noise row 49.5 uVrms at fast_hot. | In slow mode M1 runs at a quarter of its current while Z must still swing as far for the ring's load, and M2's transconductance is lower. The L = 0.5 um Ib2 units gave more current than their ratio, so M1 ran at 62 uA instead of 80 uA and its gm fell. | Attempt 3, and the Ib2 units narrowed to 13.5 um, which brings M1 back to 75 uA and the noise to 39.3 uVrms at fast_hot. |
| Full scale, attempt 3: a bleeder from vring to vssa, which raises M2's current and transconductance. At 400 uA in both modes M1's tone current fell to 0.3 uA, but the fast-mode loop margin fell to 29.1 deg at tt and IM2 rose to -28.1 dBc at slow_cold. | In fast mode the larger gm2 pushes the crossover toward the loop's higher poles. | The bleeder runs in slow mode only, where the loop margin rose from 54 to 97 deg at tt and 87 deg at slow_cold (200 uA). At 100 uA the headroom row read 49.0 mV at slow_cold in slow mode, so it draws 60 uA. Slow mode then reads -55.8 to -57.6 dBc and fast mode -57.3 to -57.9 dBc at the three corners, with CF at 3.6 pF. |
| Feed units at L = 4 um and CF at 3.9 pF: noise 55.2 uVrms at fast_hot and IM2 -45.0 dBc at tt, with 0.6 dB of peaking at 5.5 MHz. | The larger CF overshoots the Miller current. The longer feed units did not lower their own noise (13.8 against 14.0 uVrms each). | Not kept. |
| M1 at 120 uA (Ib1 = 240 uA): IM2 -57.5 dBc, but IM3 rose to -57.2 dBc at tt and vring rose by about 14 mV, which the headroom row cannot spare at slow_cold. | VSG1 grows with M1's current at a fixed width, and widening M1 would mean redrawing it. | Not kept. |
| Falling step, attempt 1 (the follower of attempt 2): vring undershot by 161 mV and raw had not settled 16 periods after it moved. | While vring slews down at the ring's current, M1 takes all of Ib1 and M3 turns off, so Ib2 (and CF's current) drives Z to vdda. Z must then come back down at Ib1 - Ib2 alone, about 50 ns, while vring keeps falling. | Attempt 2. |
| Falling step, attempt 2: a clamp PMOS from Z to vssa, whose gate is two diodes below vdda (a replica of M2 at a thirtieth of its current density, then a diode matched to the clamp). 8 periods and 138 mV, then 7 periods and 114 mV with the follower of attempt 3. | The two standard-threshold diodes need more than 1.6 V, so the chain collapsed at tt and slow_cold (zg at 0.09 and 0.0003 V), and the clamp only caught Z about 300 mV above its operating point (step testbench with Z saved, tt). | Attempt 3. |
| Falling step, attempt 3: the level-shift diode and the clamp as lvt devices and the replica at W = 100 um, so zr sits 140, 172 and 133 mV above Z at tt, slow_cold and fast_hot. raw settles in 6 periods at tt and slow_cold, but vring still undershoots by 70 mV (tt) and 89 mV (slow_cold), against the step row's 30 mV. | Z now starts 140 mV above its operating point, and it still comes back at Ib1 - Ib2, while vring falls at about 8 mV/ns. A clamp closer to Z's operating point would leak a current that moves with Z's swing, which M1 would carry. | Not fixed. The row stays in signoff/pending with its best figure. |

## Ring and level shifters

| What failed | Cause | Fix |
|---|---|---|
| A shifter with standard 0.84 um pull-downs and 0.42/0.5 um latch PMOS took 5 ns to flip at fast_hot with vring at 0.80 V. | The latch was too strong for the low tap swing. | lvt pull-downs and hvt latch PMOS. |
| With 1 um latch PMOS, the falling clock lagged by up to four stages at the top of the range, so two edges coincided at some levels (2 LSB steps again). | The node that tap k+1 releases rose only through the slow PMOS. | Shorter latch PMOS. |
| With minimum-length latch PMOS, the rising clock lagged by 0.5 to 1.1 stages. | The latch fought the pull-down harder. | M4 at 0.35 um and M3 at 0.18 um. |
| At the slow_cold bottom the rising clock was late by 0.9 of a stage. | The slow rising taps. | Asymmetric pull-downs, 0.74 and 0.94 um, with the same total gate. |
| The mid-scale edge spacing fell from 0.67 to 0.51 of an even spacing when first simulated through signoff. | The shifter was first sized with the libs.tech/ngspice models, and signoff uses libs.tech/combined. | Resized on the combined models. |
| The counter margin at slow_cold was 0 % against a 2.20 ns timed period (ring). | The ring's shortest tap period at slow_cold is 2.20 ns. | The tap counters are timed at 2.00 ns at slow_cold (flow/tap_clock.txt). |
| The drawn ring spanned 59.4 edges per fast sample at fast_hot with the input range at 0.010 to 0.340 V, under the 60-edge target (ring, extracted). | The extracted tap carries 3.5 fF of wiring against the 1.5 fF estimated, which slows the ring by about 15 %. | The range starts lower: 60.7 edges from 0.000 V, and the range now starts at 0.004 V so that vring is 1.000 V at tt (review V2). |
| The first drawn ring had 88 (KLayout) and 44 (Magic) m1.1 errors. | A jogged metal1 line met a source or drain strip with a diagonal neck 0.05 um wide. | Full-width bridging rectangles. |
| The drawn ring had 11 nsdm.2 errors, one per shifter site. | The tap cell's n+ implant met the hold NMOS's with a 0.03 um step. | The tap cell moved up 0.03 um so that the edges line up. |
| The stage delays of the drawn ring spread by 2.07 to 2.24 % at mid-scale (ring configuration). | Stages 0 and 5 at the fold ends coupled about 0.17 fF more between input and output. | The wire tracks moved from 0.37 to 0.6 um away from the pins: 1.67 to 1.77 %. Metal1 shields under the tracks gave 1.5 % but cost 2.7 % of speed and were not kept. |
| The planted long wire first moved the spread to only 2.3 to 2.4 %. | The fault's meander was drawn at a 0.28 um pitch. | A 0.42 um pitch in the fault's patch (still DRC and LVS clean) gives 2.7 to 2.9 %, and the row's limit is 2.2 %. |

## Logic and correction

| What failed | Cause | Fix |
|---|---|---|
| The fitted c1 came to 1950 of the 12-bit limit of 2047 on the first typical sweep (tone). | The polynomial mapped raw' onto the whole line, so c1 carried the full gain, about 2^shift. | The polynomial holds only the bow and is added to raw' (dout = r + p(u)), so every coefficient stays small. |
| The cosim library came out as a file named `.so`. | vlnggen names its library after the first `.v` file, and the sources are `.sv`. | rtl/cosim.mk links the wrapper as `nave_tally_cosim.v` in an emptied work folder, and fails when no library is left, because ngspice exits 0 when vlnggen stops early. |
| The fixed-point result sat 1.06 raw' (0.26 fast LSB) from the real polynomial at the end of the hand-written sweep when u was allowed to reach 2 (tests/run.tcl). | Rounding c4 to 1/8 is multiplied by u^4 = 16. | u stays within 1 (2^shift is the next power of two above half the range). |

## Range, model and logic

| What failed | Cause | Fix |
|---|---|---|
| The model read 49.1 dB of slow-mode SNDR after correction at slow_cold, against the specification's 52 dB (model, no mismatch, range 0.004 to 0.340 V). Fast mode read 48.5 dB. | The ring's tuning curve at slow_cold bends hard near the bottom of the range, where vring sits near the PMOS threshold: 52 MHz at the bottom against 340 MHz at the top. The degree-4 correction left an SFDR of 49.7 dB. | The bottom of the range moved to 0.050 V. Rerunning the same parameters with the bottom at 0.040, 0.050, 0.070 and 0.100 V gave 55.4, 57.4, 58.8 and 60.6 dB in slow mode at slow_cold, but 0.070 V cost fast_hot 0.4 dB against 0.050 V. With the ring run again over the new range, slow mode reads 62.9 dB at slow_cold and 54.5 dB at fast_hot (model, no mismatch). |
| The model's mean codes at fast_hot read 1.7 % of full scale low at the top input against the whole converter (model, no mismatch). | The core-only ring run used ngspice's 50 ps step limit and ran the ring 1.1 % slow (372.8 against 376.9 MHz at 1.196 V). The converter's logic events force finer steps. | model_ring limits the step to 20 ps (376.56 MHz; 10 ps gave 376.95 and 5 ps 377.05 MHz). |
| The model read 52.2 dB of slow-mode SNDR at fast_hot in mismatch sample 2 (SFDR 53.9 dB), against 61 dB in the other samples and the specification's 52 dB (model, CI check of commit d16f69d). | The follower's fast-mode DC sweep in model_follower landed one point, 0.15875 V, 0.97 mV above its neighbours, and the slow transfer took the slow less fast difference point by point, so that kink reached the slow table and its fit. | The slow shift is a least-squares parabola through the slow less fast differences at all 65 inputs both sweeps share, read at the nine levels (scripts/model.tcl, with a test of one point a millivolt off in either sweep). |
| The logic testbench found the last two raws of a slow-mode run corrected with fast-mode scaling when slow changed just after en fell. | The correction read slow from the pin, and raws keep leaving for two clk edges after en falls. | The correction takes the mode from a flip-flop loaded as run rises. |
| Flow, attempt 1: setup slack -7.20 ns at ss_n40C_1v60, -1.38 ns at tt and -0.54 ns at ff_100C_1v95 (flow testbench, CI check). The tap counters missed by 4.4 ns at ss and the raw sum by 7.2 ns. | Each counter took its next state through Gray to binary, an increment and back, 5.9 ns at ss. The tap clocks were timed at periods 20 to 30 % below the ring's shortest. The decode, difference and 22-input adder tree needed 16 ns in one clk period. | A counter with its next step registered one edge ahead (one gate and an XOR before each flip-flop), tap clocks timed 5 to 8 % below the ring's shortest period (flow/tap_clock.txt), the Gray decode ahead of the resolution register, and the adder tree over three stages. |
| Flow, attempt 2: -7.25 ns at ss (flow testbench, run by hand). The counters now had 0.26 ns to spare, but the Horner step's add and saturation missed by 7.2 ns, its multiply by 3.2 ns and the output by 2.5 ns. | Two registers per Horner step left a 24 x 7 multiply in one period and a 40-bit add, a barrel shift, a second add and the saturation in the next. The output and the first multiply started at the settings pins, 2 ns into the period. | Six registers per Horner step (two-bit slice products, their sums in fours and in pairs, the scaled product, the add, the saturation), the add cut to the 26 bits that a result inside the saturation limits needs, the settings registered, and the output over two registers. dout now leaves 27 periods after raw. |
| Flow, attempt 3: -0.10 ns at ss (flow testbench, run by hand). | Each difference bit fans out to 24 gates of a slice multiply, and the flow's repair aimed at 0.05 ns of setup slack before routing. | The flow's repair aims at 0.30 ns (SETUP_SLACK_MARGIN) and the core utilisation is 35 %. Setup slack is then 0.136 ns at ss, 1.31 ns at tt and the hold slack 0.122 ns (flow testbench, run by hand). |

## Testbenches

| What failed | Cause | Fix |
|---|---|---|
| The tone's correction run loaded no logic. | The command's deck included logic.spice with $ROOT unexpanded, and the d_cosim load failure is only a message. | The command expands $ROOT in every project include and fails on d_cosim's load message. |
| The tone was refused as off-bin. | ngspice prints parameters with six digits, so 1.171875 MHz came back as 1.17188 MHz. | The plan carries the number of cycles, and the frequency is computed from it. |
| midscale read codes of 0 with raw_valid high. | The window began while vring was still rising. | The window starts 12 periods after en. |
| The noise sums from a plain ngspice run read 27.18 uVrms where signoff's run of the same deck read 26.77. | signoff runs ngspice in its hsa compatibility mode. | Plain runs that are compared with signoff's set `ngbehavior=hsa`. |
| The loop test's tone phases missed a 0.5 deg tolerance at 120 MHz by 0.18 deg. | The testbench's own time step gives 0.68 deg of error at the highest tone. | A 1 deg tolerance on the tone phases, which still catches a doubled phase or a wrong sign. |
| xschem's vdd and gnd symbols put `.GLOBAL vdda` into the leaf netlists. | The symbols declare global nets. | The redrawn sheets draw the rails as wires with labels. |
| After the logic's latencies grew, the cosim check read a raw error of 0.6 and a dout error of 572, and scripts/records.tcl stopped at its last ramp level. | Both read codes at fixed times after the stimulus, set for raw at 2 periods and dout at 10. | The cosim check reads raw 20 ns later and dout 270 ns after raw and runs 400 ns. records.tcl holds one more level after the ramp. |
| In the CI check of commit c661686 the fault correction_no_clamp.patch no longer applied, and raw_previous_unreset.patch did not apply to the tree of the next commit. | Both were written against the correction and raw modules before their pipelines changed. | Both patches were written again against the committed modules, and each was applied to a copy and caught by its testbench before the next check. |
| In the same check the slow-mode headroom run at tt ran past its 5 minutes and gave no value. | A second flow run of ours shared the machine with the check. | The headroom testbench has 15 minutes. |
| In one CI check, ngspice aborted with "free(): double free" within a minute of starting the tone's sine run, so tone_tt gave no value. Five of five tries in a later review run did the same. | The d_cosim wrapper opened its correction file with $fopen, and the abort followed that call with or without $fclose. | The wrapper reads correction.hex with $readmemh. tone_tt then ran through in the next CI check. The testbench still keeps an aborted run's log as NAME.crash.log, reports the abort and runs once more; a second abort fails the testbench. |
| With the full-scale follower, the model testbench stopped at slow_cold in mismatch sample 3: "model_ring: 5 periods do not fit in level 0" (signoff sim model at slow_cold on the tree of commit f960325). | The ring's fifth period at the bottom level ended at 221 ns, just past the 220 ns end of its window (120 ns levels, 40 ns of settling). | Levels of 130 ns. The three samples then read model_fast 49.4 to 50.5 dB and model_agree 0.98 to 1.19 % FS at slow_cold. |
| The row ibias_pin_swing was refused as "not measured", because signoff took 0.025 mV against a 5 mV limit for a missing unit prefix (signoff sim follower_im2 at tt). | The swing really is that small once the feedforward left the reference. | The follower_im2 bench lists ibias_peak_mv in as_printed. |
| In the clean-clone CI check of commit 22c426d the slow-mode step run at fast_hot ran past its 15 minutes, so the three step rows gave no value there and nave_tally ended SIGNOFF FAIL. | Up to five band runs of ours shared the 8 cores with the check, and a slow-mode step run takes 4 to 6 minutes alone. | The step testbench has 30 minutes. The same run alone took 5.8 minutes and met step_periods and step_on (signoff sim). |
