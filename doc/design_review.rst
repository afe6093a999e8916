Design review findings
======================

The plan was reviewed before design work started, and a second set of cases came in
afterwards. Each finding below is a failing case that was worked through the plan, with
its fix and the test or run that covers it now. "Not yet" names the part that will cover
it once it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's inverters are slower than first planned, so at slow_cold the span could
       fall under 32 edges per fast sample with an 8 to 12 fF tap.
     - serious
     - inv_2 stages, a fixed tap load under 4 fF, a 60-edge span target at every corner.
     - ``ring`` testbench (span_edges at every corner, drawn ring) and ``dclevels``
       (span_lsb). The drawn ring's extracted tap wiring (3.45 to 3.59 fF, about 4.5 fF
       with the drain junction) lies inside the 4 to 12 fF sweep, which was therefore
       not run (F6).
   * - R2
     - A shifter that fires only on rising taps pairs the edges of neighbouring
       shifters, so raw moves in 2 LSB steps and loses 6 dB.
     - serious
     - Each tap clock is taken from the latch node that tap k+1 pulls down, so the 22
       counters see 22 phases (see S1). The model will toggle each tap clock at its
       measured time.
     - ``ring`` testbench, project row phase_spacing. The model toggles each tap clock
       at its measured phase and delay, and the ``model`` testbench compares its mean
       codes with the whole converter's (row model_agree).
   * - R3
     - A fixed vring window at slow_cold gives an 8:1 tuning ratio and a bow that a
       degree-4 fit cannot take below the slow-mode row; a low-threshold M1 costs M2
       its headroom.
     - serious
     - M1 is pfet_01v8_hvt like the ring's PMOS, so vring tracks the corner.
     - Project row follower_headroom (``headroom`` testbench, every corner, both modes,
       see F1), and the ``model`` testbench's slow-mode tone (row model_slow), which
       first missed at slow_cold and moved the bottom of the range (W1).
   * - R4
     - The bias start and the follower's slew and overshoot exceed 8 periods.
     - serious
     - The bias runs whenever ibias flows. Two starts from en missed the row (see
       doc/failures.md), so the follower now also stays in regulation while en is low
       and only the ring starts at en (E1 to E4).
     - ``startup`` testbench (both modes, three inputs, every corner).
   * - R5
     - A symmetric ring started from 0 V leaves its metastable point only through
       rounding error.
     - moderate
     - A kit NMOS holds tap 0 low until run, with identical dummies on the other taps.
     - ``startup`` and ``ring`` testbenches start from the hold. ``make reltol`` gives
       the same start at reltol 1e-3 and 1e-4 (F6).
   * - R6
     - The one-vector d_cosim wrapper cannot carry the coefficients, and the bridge
       defaults never read a 1.
     - serious
     - 15-bit input and 30-bit output vectors, coefficients from correction.txt, bridge
       thresholds at 0.45 and 0.55 of vdd, every delay 1 ps.
     - ``tests/cosim_check.sh`` (200 ns, square waves on the taps, three supplies,
       both modes).
   * - R7
     - One multiply-add per register misses 10 ns at ss_n40C_1v60.
     - moderate
     - Two registers per Horner stage, with the multiply split in two halves.
     - ``flow`` testbench, setup slack at ss_n40C_1v60 (row flow_setup).
   * - R8
     - Mirror flicker noise reaches the input through gm1 and exceeds 50 uVrms at
       fast_hot.
     - moderate
     - 40 uA reference, mirror gain 3, mirror devices 2 um long.
     - ``noise`` testbench at every corner, with each device group's share.
   * - R9
     - A fixed timing offset on one counter moves its edges, and no transistor run
       shows it because d_cosim samples every counter at one instant.
     - moderate
     - Per-tap offset budget of 0.2 of an edge spacing.
     - ``flow`` testbench writes each tap clock's insertion delay to
       flow/tap_latency.txt, and the ``model`` testbench adds them to the tap-clock
       edges at each corner.
   * - R10
     - CI time had no budget.
     - serious
     - A 100 ns slice was timed first and every testbench has a minutes setting.
     - The whole ``signoff run``, timed in the README.
   * - R11
     - A shifter sized at the wrong corner loads each tap with 10 to 17 fF and sinks the
       slow_cold span.
     - moderate
     - The shifter is sized at fast_hot with the lowest vring and at most 4 fF of gate
       per tap.
     - Shifter checks at fast_hot and slow_cold, then the ``ring`` testbench at
       slow_cold.
   * - R12
     - The ring's current moves the loop's poles across the input range.
     - moderate
     - The loop is measured at the bottom and at full scale + 5 % in each mode, with
       tones away from the ring's harmonics.
     - ``loop`` testbench, both modes, every corner.
   * - S1
     - With 2 LSB steps, a mid-scale mean near an even code and one step 5 % long puts
       a sample 2.05 LSB from the mean, so mid-scale passes or fails by where the mean
       falls.
     - serious
     - Tap clock from the latch node that tap k+1 pulls down, so both edges of the tap
       clock follow different ring edges and the steps are 1 LSB.
     - Project row phase_spacing in the ``ring`` testbench, and the ``midscale``
       testbench with mismatch.


Review of the change to en
--------------------------

Moving the follower's power-down from en to ibias changed the plan, so the change was
reviewed in the same way, from the specification, the locked limits, the plan and the
change alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With en and ibias raised together, the follower's own start (74 ns at 80 uA,
       297 ns at 20 uA for the Miller capacitor alone) falls inside the periods that
       the start-up row judges.
     - moderate
     - The pin table gives a minimum time from ibias to en, taken from the measured
       power-up at slow_cold in slow mode with margin.
     - ``startup_follower`` own run (power-up from ibias); the ``startup`` testbench
       starts with ibias already flowing.
   * - E2
     - The follower's current limit at the start was keyed on en and run, so a
       power-up from ibias at fast_hot could lift vring towards vdda.
     - moderate
     - The power-up peak of vring is measured with en low and with en high.
     - ``startup_follower`` own run, vring_peak.
   * - E3
     - The first full difference after run leaves the logic 6 periods after en when en
       rises just after a clock edge, not 5.5.
     - minor
     - The latency is given by where en rises in the clock period. The logic testbench
       measures 7.05 to 7.95 periods from en to the first valid raw since W4 (5.05 to 5.95 before).
     - ``startup`` testbench (it counts from en to the settled raw).
   * - E4
     - With ibias flowing and en low, the follower and the held ring draw 0.25 to
       0.32 mA, so en low is no longer a low-power state.
     - minor
     - The standby current is stated. No requirement asks for a power-down and the
       core has none: removing ibias stops the follower and the ring, but the supply
       current then falls only slowly.
     - Stated in doc/design.md; no row binds standby power.


Repairs after the first landing
-------------------------------

These were found by reading the netlists and running the testbenches at one corner after
the first landing. Figures are from the runs named in doc/design.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow_cold in fast mode, vring sat at 1.528 V at full scale + 5 %, so M2 had
       92 mV across it and -23 mV of VDS - Vdsat.
     - serious
     - Standard-Vt M2 of 1200/0.5 um, and the input range moved from 0.010 to 0.360 V
       to 0.004 to 0.340 V. This changes the pin table, so the change was reviewed
       (V1 to V3 below).
     - Project row follower_headroom (``headroom`` testbench, at least 50 mV, both
       modes, every corner). Supply rejection from the ``supply`` own run.
   * - F2
     - The loop margin was 48.4 deg at fast_hot in fast mode on the schematic, and the
       drawn follower adds wiring on Z and vring.
     - moderate
     - A third Miller unit (5.4 pF). A larger RZ and more decoupling were tried and
       rejected (doc/failures.md).
     - ``loop`` testbench with the extracted follower, row loop_pm.
   * - F3
     - The noise testbench summed a list of named devices, so a device added to bias or
       fvf was left out. Its operating point held the ring.
     - moderate
     - scripts/noise.tcl sums every contribution under the bias and follower instances
       from the written noise plot. A second .noise loads vring with a kit resistor
       drawing the ring's mean mid-scale current, and the larger estimate is printed.
     - ``noise`` testbench (row noise) and tests/test_noise.tcl.
   * - F4
     - The loop testbench's phase-margin arithmetic and the noise sums had no
       known-answer tests.
     - moderate
     - The margin arithmetic moved to scripts/loop.tcl, which the testbench and the
       tests share.
     - tests/test_loop.tcl (two-pole loops of known margin with the worse margin at
       either end, a loop with no crossing, garbled and missing inputs) and
       tests/test_noise.tcl.
   * - F5
     - bias.sch, fvf.sch and lshift.sch were grids of devices joined by net labels, so
       the loop and the mirrors could not be seen.
     - minor
     - Redrawn with wires, supplies at the top and bottom and signal flow from left to
       right.
     - The netlists written from the new sheets are byte-identical to the ones before.
   * - F6
     - Two review runs were missing: the ring's start time at two reltol values (R5),
       and the tap capacitance behind R1's sweep.
     - minor
     - ``make reltol`` runs the ring's start and the start-up testbench at 1e-3 and
       1e-4. The drawn ring's tap wiring is read from its extraction.
     - ``make reltol`` and the ``ring`` configuration's extraction (doc/design.md).


Review of the follower and range change
---------------------------------------

The new pass device, the larger Miller capacitor and the moved input range (F1, F2)
change the pin table, so the change was reviewed from the specification, the locked
limits, the plan and the change alone, with simulations of the change's netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In slow mode at slow_cold with vin at the bottom, the loop has 50.6 deg at
       5.0 MHz (schematic), against 54.4 deg with the old follower and the plan's
       55 deg budget. M2's larger gate on Z costs the margin, and the third Miller
       unit wins back 1.5 deg. A larger RZ in both modes raises slow mode to 56 deg
       but drops fast mode at slow_cold to 22.5 deg.
     - moderate
     - None yet. A second RZ section switched in only in slow mode is the candidate.
       The row's 45 deg holds with 5.2 deg to spare on the drawn follower and ring.
     - ``loop`` testbench, both modes, every corner, drawn follower. Listed in
       signoff/pending as the project's own aim of 52 deg.
   * - V2
     - With vin at 0.000 V, vring at tt is 0.9965 V, below the 1.0 V that the
       specification gives for the bottom of the ring supply.
     - minor
     - The range starts at 0.004 V, which puts vring at 1.000 V at tt and costs the
       drawn ring about 0.6 edge of span at fast_hot.
     - ``headroom`` testbench (vring at each level) and the ``ring`` testbench.
   * - V3
     - In slow mode at slow_cold, vring takes 993 ns to settle after ibias starts,
       against 565 ns with the old follower, while startup_follower allowed 900 ns, so
       its held-ring figures were taken on a rising supply.
     - minor
     - startup_follower allows 1.4 us in slow mode, and the pin table asks en to follow
       ibias by at least 1.3 us.
     - ``startup_follower`` own run at slow_cold in slow mode.

What held up in that review: M2's headroom (56.7 mV at slow_cold in fast mode, 62.2 mV in
slow mode), every other headroom figure (142 mV or more), the fast-mode loop margins
(57.6 deg or more), noise, the start-up row at slow_cold in slow mode (6 periods) and the
drawn ring's span at fast_hot (60.7 edges with the range starting at 0.000 V).

Review of the range move, the model and the logic timing
--------------------------------------------------------

Moving the bottom of the input range to 0.050 V (doc/failures.md) and pipelining the
logic to close its timing at ss_n40C_1v60 changed the pin table and the latencies, so
both were reviewed against the specification and the locked limits. The range move was
reviewed with simulations at the three corners. The logic findings come from the flow's
timing reports and the logic testbenches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The span of the ring over full scale falls to 53.5 edges at fast_hot, 55.5 at tt
       and 57.6 at slow_cold, against the 60 edges that R1 aimed at.
     - minor
     - Accepted. The row's 32 edges hold, and the model's SNDR rows hold in both modes
       at every corner with the new range.
     - ``ring`` testbench (ring_span) and the ``model`` testbench.
   * - W2
     - ngspice's default step limit of 50 ps runs the ring 1.1 % slow at fast_hot at the
       top of the range, so a tuning curve taken with it disagrees with the converter.
     - moderate
     - model_ring limits the step to 20 ps. The ring testbench keeps 50 ps, so its
       frequencies at fast_hot read about 1 % low.
     - ``model`` testbench, model_agree at every corner and sample.
   * - W3
     - A mode change just after en fell corrected the last two raws of a run with the
       new mode's scaling.
     - moderate
     - The correction takes the mode from a flip-flop loaded as run rises.
     - ``logic`` testbench (slow sequences).
   * - W4
     - The tap counters needed 5.9 ns at ss_n40C_1v60 against the ring's shortest tap
       period of 2.57 to 2.81 ns, and the raw sum and every Horner step missed 10 ns by
       up to 7.2 ns.
     - major
     - A counter with its next step registered one edge ahead, a three-stage adder tree
       and six registers per Horner step (doc/design.md). The flow times each tap clock
       at a period 5 to 8 % below the ring's shortest.
     - ``flow`` testbench (flow_setup at ss, tt and ff) and ``ring`` (counter_margin).
   * - W5
     - The Gray decode now sits ahead of the resolution register, which shortens the
       time a metastable sample has to resolve.
     - minor
     - The flow holds the decode to half a period, so 5 ns are left to resolve, the
       plan's budget.
     - ``flow`` testbench (a max_delay constraint in flow/nave_tally_logic.sdc).
   * - W6
     - With raw 4 periods after its newer sample edge, the first valid raw leaves the
       logic 7.05 to 7.95 periods after en, so the start-up row reads 8 periods, the
       limit, with no margin.
     - moderate
     - The row reads 8 at every corner in both modes (startup, CI check of commit
       c661686). Another period can only come from the adder tree, which needs three
       stages at ss.
     - ``startup`` testbench (every corner, both modes) and the ``logic`` testbench
       (first_raw_periods).

Upper band
----------

A review of the converter as built worked a wideband input through it: two tones of
equal amplitude near the top of the band, and single tones above 2 MHz, on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Distortion that rises with frequency is left by the static fit. Two tones near
       5.5 MHz, -3 dBFS together, read 37.9 to 40.4 dB of SNDR after correction over the
       corners, with IM2 at -35 to -38 dBc. No CI tone sat above 1.2 MHz, and the model's
       follower was linear.
     - serious
     - The follower's Miller current flowed through M1, whose VSG bends with its current.
       A feedforward capacitor from vin into the bias reference now makes Ib1 - Ib2 carry
       the same current, so M1 no longer does (doc/design.md). The model's follower carries
       the measured slope-squared term. Slow mode gets only a quarter of the cancellation,
       and the typical tone lost 4 dB to odd harmonics (48.7 dB against the 38 dB row).
       Both stay open in signoff/pending.
     - ``twotone`` testbench (project row twotone_tt, CI), ``make band`` (SNDR against
       frequency at tt, two tones at slow_cold and fast_hot), ``follower_im2`` own run,
       ``model`` testbench (project row model_twotone at every corner).

Full scale across the band
--------------------------

A later review drove the follower as a receiver does: two tones near the top of each band
up to -1 dBFS together, full-range steps, and a bias source with a capacitance of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G9
     - Two tones near 5.5 MHz at -1 dBFS together read 41.0 dB after correction at tt and
       31.3 dB at slow_cold. The Miller current (31 uA at a full-scale 6.25 MHz tone)
       rivalled Ib2 (40 uA), while the feedforward into the reference pulled Ib2 down at
       the same moments, so M3 nearly cut off and the fold node swung 64.6 mV.
     - serious
     - The feedforward drives a mirror of its own that sets Ib2 alone, so Ib2 falls by
       the Miller current and M1 and M3 both keep a steady current. Ib2 is raised to
       about 122 uA and Ib1 to 200 uA (M1 at 78.5 uA, near its old 75 uA).
     - Project rows follower_im2_full and follower_im3_full (follower_im2 at -1 dBFS,
       every corner, both modes, CI) and twotone_full_tt (whole converter at -1 dBFS,
       tt, CI); ``make band`` (both levels at the three corners).
   * - G10
     - A full-range falling step collapsed the bias through CF, so raw took 11 periods
       to settle, and the rising step overshot vring by 87 mV.
     - moderate
     - The reference no longer sees the input, so the bias holds. A clamp keeps Z from
       running far above its operating point while vring slews down. raw now settles
       within the row's 6 periods, but vring still undershoots by about 70 mV on the
       falling step, against the row's 30 mV.
     - Project rows step_periods, step_overshoot and step_on (step testbench, every
       corner, both modes, CI). step_overshoot stays in signoff/pending.
   * - G11
     - The cancellation depended on the source at the ibias pin (2 pF there cost 2.4 dB
       at tt), and the pin carried the input signal to everything else on the bias line.
     - moderate
     - CF no longer touches the reference node. Every testbench feeds ibias from 40 uA
       with 10 Mohm and 2 pF to vssa.
     - Project row ibias_pin_swing (at most 5 mV with the -1 dBFS tones, CI) and the
       0 and 5 pF comparison of follower_im2 at tt (own runs, doc/design.md).
   * - G12
     - Slow mode kept vring's IM2 at -39.8 dBc at the top of its band, because its
       single mirror unit gave a quarter of the cancellation.
     - serious
     - The ff feed and diode switch with the mode like the Ib2 units, so the mirror
       ratio and the cancellation hold in slow mode. A 60 uA bleeder from vring, on in
       slow mode only, raises M2's transconductance there.
     - follower_im2_full and follower_im3_full in slow mode at every corner (CI) and the
       slow-mode two-tone on the whole converter in ``make band``.
