# NAVE-TALLY design

The converter is an open-loop ring-oscillator quantizer. vin sets the ring's supply
vring through a follower, so the ring's frequency follows the input. The logic counts
the edges of every tap over each sample period, and the count is the output. Because
the counters are never cleared, the phase left at a sample edge is counted in the next
period, and the quantization error is shaped by 1 - z^-1 ("Time-Mode Analog-to-Digital
Conversion Using Standard Cells", Section II). The ring's tuning curve bows, so a
degree-4 polynomial, fitted per part from a DC sweep, maps raw onto a straight line
(the same paper, Section III).

All figures below name the run that made them, and say whether they come from the
schematic or from the extracted layout. The ring with its level shifters and the
follower are drawn; the bias stays a schematic.

## Converter pins

spice/adc.spice is the whole converter: the analog core, a kit clkbuf_2 on every tap
clock (loaded like the 12 flip-flop clock pins it drives), the sample clock buffer and
the logic.

| Pin | Direction | Function |
|---|---|---|
| vin | input | 0.050 to 0.340 V full scale, from 1 kohm |
| ibias | input | 40 uA from the bench. Bias and follower run while it flows; removing it stops the follower and the ring, but the supply current then falls only slowly |
| en | input | high starts conversion, at least 1.3 us after ibias starts to flow; low stops the ring |
| slow | input | 1 selects slow mode (25 MS/s), changed only while en is low |
| clk | input | sample clock at Fs |
| rst_n | input | asynchronous reset of the logic, released before en rises |
| coef[59:0], mid[11:0], shift[3:0] | input | correction settings of the part (c4 to c0, 12 bits each), changed only while en is low |
| raw[10:0], raw_valid | output | raw sum, one LSB per ring edge, 4 periods after its newer sample edge |
| dout[15:0], dout_valid | output | corrected code, 27 periods after raw |
| vdda, vddd | supply | 1.62 to 1.98 V |

## Analog core

spice/core.spice joins the four analog blocks. The follower's force pin (the pass
device's drain) and sense pin (M1's source) meet at the ring's rail vring there, so a
testbench can open the loop by instancing the blocks itself.

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vin | input | analog input, 0.050 to 0.340 V full scale, from 1 kohm |
| ibias | input | 40 uA from the bench into an NMOS diode |
| slow | input | 1 selects slow mode, changed only while en is low |
| run | input | from the logic, two clk edges after en; low holds tap 0 low |
| ck0 to ck10 | output | tap clocks at 1.8 V, one per level shifter |

### Bias mirror

A 40 uA reference from the bench flows into an NMOS diode (L = 2 um). Four NMOS units
of 50 uA give Ib1 = 200 uA, which sinks at the fold node Y. Four NMOS feed units of
15 uA from the same reference feed four PMOS diode units on node ff, and four PMOS units
of about 30 uA mirror ff into Z, so Ib2 is about 122 uA and M1 carries Ib1 - Ib2, 78.5 uA
at tt (follower_im2, CI check of commit 22c426d). A 20 uA PMOS diode on pgate makes 10 uA for a narrow NMOS diode, whose gate is the
cascode bias Vb, so Y sits near 0.35 V. The ff units are 0.5 um long, so ff's pole lies
far above the band, and every NMOS mirror device is at least 2 um long, because the
reference's flicker noise reaches the input through M1.

Slow mode opens three units of Ib1, of the ff feed, of the ff diode and of Ib2 with
switches in their sources (each fourth unit has an identical switch that is always on).
The ff mirror therefore keeps its ratio of two in both modes, which the feedforward
needs (see Full scale near the top of the band).

The feedforward capacitor CF (3.6 pF of MIM) runs from vin into ff, a node that no pin
sees. Two more parts of the bias act only at large signals or in slow mode:

| Part | Devices | Function |
|---|---|---|
| Z clamp | MPR, MPC, MNC, MZC | MPR is a replica of M2 at a lower current density and sets zr 130 to 170 mV above Z's operating point. MPC and the clamp MZC are lvt devices, so MZC starts to sink current from Z when Z reaches zr. It is off in normal operation. |
| Bleeder | MBL, MWB | 60 uA from vring to vssa in slow mode only, mirrored from Vb, which raises M2's current and transconductance where M1 runs at a quarter of its current. |

The bias runs whenever ibias flows, and so does the follower. One finger of the
reference drives a detector against a weak PMOS pull-up (about 1 uA), and an inverter
turns it into `on`, which is high while ibias flows. With ibias removed, `on` falls,
the follower's Z is pulled up toward vdda and vring is pulled to ground, so the follower
and the ring stop, but the supply current then falls only slowly. No requirement asks
for a power-down, and the core has none.

### Follower

The follower is a PMOS flipped-voltage follower folded through an NMOS cascode. M1
(pfet_01v8_hvt, four segments of 200/0.5 um, body at its source) senses vring at its
source with vin at its gate, and its drain current (Ib1 - Ib2, about 75 uA) folds through M3
(20/0.5 um, gate Vb) into Z, which drives the pass device M2 (pfet_01v8, four 300/0.5 um).
So vring = vin + VSG1, with VSG1 near 1.0 V at tt, and the input range of 0.050 to
0.340 V puts vring at 1.046 to 1.335 V at tt. M1's threshold flavour tracks the ring's
PMOS, so vring moves up at slow_cold and down at fast_hot for the same input. Slow mode
cuts three of M1's segments at their drains together with three quarters of the bias, so
VSG1 and the ring's range hold.

| Corner | vring at 0.050 V | vring at 0.340 V |
|---|---|---|
| tt | 1.046 V | 1.335 V |
| slow_cold | 1.203 V | 1.492 V |
| fast_hot | 0.908 V | 1.196 V |

The table comes from the model testbench's ring run (drawn follower and ring, fast
mode, no mismatch). Slow mode sits 0.7 to 1.0 mV higher (the same testbench's DC sweeps).

The range was first 0.010 to 0.360 V, which left M2 with 92 mV across it at slow_cold at
full scale + 5 %, below its Vdsat. M2 sits near its weak-inversion floor of Vdsat there,
so width alone bought little (doc/failures.md). The standard threshold of M2 also keeps Z
far enough below vdda at fast_hot for the Ib2 source. The top of the range therefore came
down by 20 mV, and the bottom by 10 mV so that the drawn ring still spans 60 edges at
fast_hot. The project row follower_headroom holds the least VDS - Vdsat of M1, M2, M3 and
the mirror outputs, from the bottom input to full scale + 5 %, at 50 mV or more at every
corner in both modes. M2 is the device that sets it, with 55.3 mV at slow_cold in fast
mode and 53.8 mV in slow mode, where the bleeder adds to M2's current (headroom, CI check of
commit 22c426d). The bleeder was cut from 100 to 60 uA for this (doc/failures.md).

A 5.4 pF Miller capacitor (three MIM units) from Z to vring, with a 1.2 kohm
res_high_po_0p69 in series against the right-half-plane zero, compensates the loop, and
4.2 pF of MIM decouples vring. Adding decoupling lowers the output pole and costs margin,
so the margin came from the Miller capacitor. With the drawn follower and ring, the loop
crosses over at 16.4 to 22.3 MHz in fast mode and 4.8 to 5.1 MHz in slow mode at the bottom
input. The worst margins are 56.5 deg in fast mode (slow_cold, top input) and 76.9 deg in
slow mode (fast_hot), against the row's 45 deg (loop, CI check of commit 22c426d). The
slow-mode bleeder (see Bias mirror) raised slow mode from 53.7 deg, and taking the
feedforward off the reference gave fast mode back the 6 deg that the earlier feedforward
had cost it.

The follower rejects ripple on vdda by 27.7 dB at 1 MHz at tt and slow_cold and by
27.8 dB at fast_hot, with the ring running at full scale + 5 % in fast mode (supply own
run, drawn follower and ring, extracted, with the range starting at 0.000 V).

The follower stays in regulation while en is low, loaded by the held ring, whose hold
device fights the inverter driving tap 0 and draws 66 to 137 uA from vring (ring_block, schematic, first landing). At en only
the ring starts, and the follower answers the ring's load step. Starting the follower
itself from en was tried twice and missed the start-up row (doc/failures.md), because
its start slews the Miller capacitor through about 1.65 V at M1's current. The
follower's own start from ibias therefore has to be over before en rises: en must
follow ibias by at least 1.3 us, set by slow_cold in slow mode. There vring settled 993 ns
after ibias started with the old bias, and settles 696 ns after it with the full-scale
bias, whose larger Ib2 slews Z faster (startup_follower at slow_cold in slow mode, signoff
sim on the tree of commit 85b1606, drawn follower and ring, schematic bias).
While the ring is held, vring overshoots by at most 13 mV at power-up. With ibias
flowing and en low, the core draws 0.15 to 0.24 mA (startup_follower, every corner, first landing; 0.22 to
0.24 mA at the crossings with the drawn blocks), so
en low is not a low-power state. At run, vring rises by up to 14 mV and is back within
3 mV after one period.

### Full scale near the top of the band

A receiver's baseband runs close to full scale across the whole band, so the follower
must stay linear with two tones near the top of each band at -1 dBFS together. The
Miller capacitor is what makes this hard. Its current, 5.4 pF times the slope of vring,
enters Z, so without help M3 carries Ib2 plus that current and M1 carries Ib1 - Ib2 less
it. M1's VSG bends with its current (d^2 VSG1 / dI^2 = 1 / (gm1 I1) in weak inversion),
so each tone's current squared leaves a product on vring that the loop cannot see. A
full-scale tone at 6.25 MHz slews at 5.7 V/us and puts 31 uA through the Miller
capacitor.

The first fix (commit d16f69d) fed a capacitor from vin into the bias reference, so that
Ib1 - Ib2 carried twice its current. That cancelled the product at -3 dBFS, but it moved
Ib2 the wrong way (up when the Miller current also raised M3's current), so M3 nearly
cut off at -1 dBFS, the reference swung with the input, and slow mode, with one mirror
unit, got a quarter of the cancellation. At -1 dBFS the converter read 41.0 dB after
correction at tt and 31.3 dB at slow_cold.

The follower now takes the Miller current from Ib2 alone. CF (3.6 pF) runs from vin into
ff, the gate node of the Ib2 mirror, whose diode units are fed from the reference. When
vin rises, CF pushes current into ff and Ib2 falls by twice that current, which is the
Miller current that vring's rise pushes into Z. M3's current and M1's current both stay
flat, so the fold node no longer swings (2.1 mV per tone at tt, against 64.6 mV before).
The feed, the diode and the Ib2 units switch together in slow mode, so the mirror ratio
and the cancellation are the same in both modes. Because CF is driven from vin and not
from vring, it lies outside the loop and leaves the loop gain as it was. Ib2 was raised
from 40 to about 122 uA so that it never runs out against the Miller current, and Ib1 from 120
to 200 uA to keep M1 near its old 75 uA (78.5 uA now), which keeps vring's range and M2's headroom.

What is left in M1 is 3 to 4 uA per tone at -1 dBFS in fast mode. It is mostly the
current that charges Z's capacitance as Z follows the ring's load, and part of it is in
phase with vring, which no capacitor cancels. In slow mode M1 runs at a quarter of its
current while Z must still swing as far, so a 60 uA bleeder from vring, on in slow mode
only, raises M2's transconductance and halves Z's swing. The bleeder also lifts the
slow-mode loop margin, but in fast mode a bleeder cost margin (doc/failures.md).

| Mode | Corner | vring IM2 at -1 dBFS | vring IM3 at -1 dBFS | Before (commit 25c792b) |
|---|---|---|---|---|
| fast | tt | -58.8 dBc | -58.6 dBc | IM2 -48.0, IM3 -41.0 dBc |
| fast | slow_cold | -57.3 dBc | -57.0 dBc | IM3 -31.9 dBc |
| fast | fast_hot | -59.9 dBc | -58.9 dBc | |
| slow | tt | -57.2 dBc | -56.8 dBc | IM2 -38.3 dBc |
| slow | slow_cold | -55.8 dBc | -56.0 dBc | |
| slow | fast_hot | -61.2 dBc | -58.3 dBc | |

The table comes from follower_im2 (bias, drawn follower and ring with its tap clock
loads, tones at 5.08 and 5.86 MHz in fast mode and 1.17 and 1.56 MHz in slow mode,
through 1 kohm, ibias from 40 uA with 10 Mohm and 2 pF), run with signoff sim on the tree
of commit f960325. The project rows follower_im2_full and follower_im3_full hold both
products at -54 dBc or less at every corner in both modes, and the ibias pin now swings
by 0.02 to 0.03 mV with these tones (row ibias_pin_swing, at most 5 mV). The slow-mode
record places f2 - f1 on its lowest bin, where a slow drift of vring over the record
would also land, so the slow-mode IM2 is an upper bound.

The reference no longer sees the input, so a capacitance at the ibias pin no longer
moves the cancellation. With 0 and 5 pF there in place of the testbenches' 2 pF,
vring's IM2 at -3 dBFS reads -55.97 dBc with either, and IM3 -55.44 and -55.47 dBc
(follower_im2 at tt, own runs on the tree of commit f960325). At -3 dBFS both products sit
at about 80 uV, the same as at -1 dBFS, so what the block testbench reads at these levels
is a floor of the testbench and the follower, not a product that grows with the tones.

On the whole converter the two tones read 51.6, 53.7 and 54.7 dB after correction at
-1 dBFS together at tt, slow_cold and fast_hot (41.0 and 31.3 dB at tt and slow_cold
before), 50.0, 47.7 and 55.2 dB at -3 dBFS, and 57.3 dB in slow mode at -1 dBFS at tt
(`make band` at commit f960325, doc/datasheet.md). At -3 dBFS and tt the old follower read
52.9 dB, so that one point lost 2.9 dB, with IM2 at -53.5 dBc after correction while
vring carries the product at about 80 uV. That loss is not explained yet and is listed in
signoff/pending. With the reference free of the input, the typical tone (tone_tt) reads
51.9 dB again (CI check of commit 22c426d), against 48.7 dB with the earlier feedforward
and 52.8 dB before it.

#### Full-range steps

A full-range step through the 1 kohm source is the follower's large-signal case. On the
rising step Ib2 falls to zero for a few nanoseconds while CF charges ff, and M1 then takes
the whole of Ib1, which bounds vring's overshoot by VSG1's rise from 75 to 200 uA. vring
overshoots by 0.4 to 2.3 mV in fast mode (step testbench). The falling step is the hard
one. While vring slews down at the ring's current (about 8 mV/ns), M1 takes all of Ib1,
M3 turns off, and Ib2 drives Z toward vdda, from where M3 must bring it back at
Ib1 - Ib2 alone. Without help vring undershot by 161 mV and raw had not settled 16
periods after it moved. The Z clamp in the bias now catches Z 130 to 170 mV above its
operating point, and raw settles within 5 to 6 periods at every corner in both modes,
but vring still undershoots by 67 to 89 mV in fast mode and 38 to 46 mV in slow mode,
against the step row's 30 mV (step testbench, signoff sim on the tree of commit f960325).
A clamp closer to Z's operating point would leak a current that moves with Z's swing,
and M1 would carry it. The row stays open in signoff/pending with three attempts in
doc/failures.md. `on` never falls during either step, and the ibias pin moves by 8 mV.

### Ring

Eleven sky130_fd_sc_hd__inv_2 stages run from vring. We chose inv_2 over inv_1 for the
span. A kit NMOS holds tap 0 low until run rises, and ten identical NMOS with their
gates at vssa sit on the other taps so that every tap carries the same load. Without
the hold, a symmetric ring started from 0 V would leave its metastable point only
through rounding error. The start does not move with the solver's tolerance: the first
tap clock edge comes 3.125 ns after run at both reltol 1e-3 and 1e-4, and the start-up
testbench reads 6 periods at both (``make reltol``, tt, extracted ring, schematic
follower).

The drawn ring spans 55.6 edges per fast sample at tt, 57.9 at slow_cold and 53.4 at
fast_hot, against the specification's 32. Its shortest tap period at full scale + 5 %
leaves the counters 3.8 %, 7.2 % and 6.7 % of margin over the periods at which they are
timed (rows ring_span and counter_margin of the ring testbench, extracted ring and
follower, clean-clone CI check of commit 22c426d).

### Level shifters

Shifter k has NMOS pull-downs on taps k and k+1 and a cross-coupled hvt PMOS pair on
vdda. Its clock is taken from the latch node that tap k+1 pulls down. That node falls
when tap k+1 rises, and it can rise only after tap k+1 falls, so the clock's two edges
follow two different ring edges. The 22 counters therefore see 22 distinct phases and
raw moves in 1 LSB steps. A shifter that fired only on rising taps would pair the
edges of neighbouring shifters and move raw in 2 LSB steps, which leaves the mid-scale
row no room for mismatch. The ring testbench measures the closest pair of the 22
edges at mid-scale as 0.82 of an even spacing at tt, 0.89 at slow_cold and 0.85 at
fast_hot (ring, schematic).

The pull-downs are low-threshold devices and the latch PMOS are hvt, so the shifter
still flips at fast_hot with its taps at 0.80 V, 60 mV below the bottom of that
corner's range. At 0.76 V it flips at ff with 1.62 V and 85 C, but not at fast_hot nor
with the passives high (lshift, own runs). It keeps the gate load per tap near 1.8 fF.
The two pull-downs differ in width (0.74 and 0.94 um) to even out the rising and
falling clock delays at slow_cold. The shifter keeps its schematic for its own
testbench, whose taps carry the drawn ring's extracted wiring and an estimated 1.0 fF of
inv_2 drain junction.

## Layout

The follower and the ring with its level shifters are drawn in Magic, each by one short
script under layout/ that places the kit's device generators and standard cells
(`make layout`). The bias stays a schematic. Every row that uses a drawn block simulates
its extracted netlist (capacitance only), and each drawn block has a configuration of
its own in signoff/ for DRC, LVS, extraction and one row on the block alone.

| Block | Size | Area | Own row |
|---|---|---|---|
| ring | 34.90 x 12.14 um | 424 um2 | stage_spread: largest less smallest stage delay at mid-scale, at most 2.2 % of the mean |
| fvf | 164.0 x 67.3 um | 11037 um2 | follower_dc_gain: vring over vin from the bottom input to the top, follower alone under a poly load of 36 uA, 0.90 to 1.00 |

![ring](ring_layout.png)

The ring is one folded row of eleven slots (a tap cell, the inv_2 stage and a fill) in
slot order 0 10 1 9 2 8 3 7 4 6 5, so that every stage drives a stage two slots away.
The two neighbour pairs (5 to 6 and 10 to 0) take a detour across the row, and every
stage-to-stage wire is 6.26 um of metal2. Each shifter sits in a site of its own beside
its stage, with its tap's hold or dummy NMOS and a well tap: six sites above the even
slots and five below the odd ones, turned over. The shifter is drawn once as its own
cell. The ring's wells sit at vring through the row's tap cells, and the shifters and
the run driver have wells of their own on vdda. The extracted wiring on each tap is
3.45 to 3.59 fF, of which 0.9 to 1.1 fF couples to other taps (ring configuration,
`signoff extract`), against the 1.5 fF of wire in the schematic's old 2.5 fF estimate.
With the inv_2 drain junction of about 1.0 fF, a tap carries about 4.5 fF besides its
gates, inside the 4 to 12 fF that R1's sweep would have covered, so that sweep was not
run. The extra load costs the ring about 15 % of its schematic speed. The stage delays
at mid-scale spread by 1.7 to 1.8 % (ring configuration, every corner).

spice/ring.spice no longer carries a wire estimate, because the extraction supplies the
wiring. A run with `--schematic` therefore simulates a ring that is too fast: the design
review's run read the counter margin at slow_cold as -12.3 % that way. The rows use the
extracted ring, and schematic ring figures should not be quoted. Moving the
wires 0.6 um away from the pins took the spread from 2.2 % down to that, because the
stages at the fold ends couple more to their neighbours.

![fvf](fvf_layout.png)

The follower places M2 as one array of four rows of 60 fingers (upper left), and M1 as
two rows of 84 fingers in units D C B A A B C D with two dummies at each end (upper
right), so that M1A alone in slow mode and all four segments in fast mode share one
centroid. The MIM units form one row below them: the two decoupling units, then the
three Miller units beside Z with RZ next to them. The feedforward capacitor now belongs
to the bias, which is not drawn yet, so the follower has lost the two units and the
ibias pin that it carried at commit d16f69d. Force (M2's drain) and sense (M1's
source) leave as a Kelvin pair at the top edge, side by side, and the core joins them at
that one point of the vring strap. Magic extracts each finger as its own device, and
finger by finger the loop testbench ran past its 20 minutes, so the netlist that the
rows simulate merges each group of parallel fingers into one instance (scripts/fingers.tcl,
`make extracted`), keeping every capacitor of the extraction. The loop margin at tt is
the same either way to 0.01 deg.

Magic's extraction of the follower puts 248 fF between force and zc and 263 fF from
force to vssa. Most of it looks like metal4 over metal3 counted inside the MIM area
(0.084 fF/um2 times that area), which would add about 4.6 % to the Miller capacitor and
4 % to the decoupling. We have left it in the simulated netlist and listed it to be
checked. M2's four copies come from one device with mult=4, so they share one mismatch
draw; M2 acts as one device, so its own mismatch does not matter here.

## Logic

rtl/ holds the logic in synthesisable SystemVerilog, and ngspice runs it through
d_cosim with Verilator (rtl/cosim.mk builds build/cosim/nave_tally_cosim.so).

| Module | Function |
|---|---|
| nave_tally_counter | 6-bit Gray counter on one edge of a tap clock, state and next step in flip-flops |
| nave_tally_raw | sample register, Gray to binary into the resolution register, difference modulo 64, three-stage adder tree, raw register |
| nave_tally_horner_step | one multiply-add of the correction over six registers |
| nave_tally_correction | settings register, pipelined Horner correction, rounding and output register |
| nave_tally_logic | top: 22 counters, run synchroniser, raw, correction |
| nave_tally_cosim | simulation wrapper for d_cosim (15-bit input and 30-bit output vectors) |

raw is valid from the second sample edge after run rises, because the first difference
spans the ring's start. From en rising, run takes two clk edges and raw_valid rises at
the eighth, so the first valid raw leaves the logic 7.05 to 7.95 periods after en,
depending on where in the period en rises (logic testbench).

The counters must keep up with the ring's shortest tap period, 2.57 to 2.81 ns over
the corners (ring testbench, CI check of commit 88cbbe2), in the kit's ss_n40C_1v60
library. Beside its six Gray bits, each counter
holds an odd-count flag, two step flags and the one-hot position of the lowest set bit
of bits 5 to 1, all registered one edge ahead. On an even count bit 0 toggles, and on
an odd count the bit above the lowest set bit toggles. Bits 5 to 1 change only on odd
counts, so the lowest set bit registered on an even count still holds on the odd count
that uses it. Every flip-flop then sees at most one gate and an XOR.

In the clk domain, the sample register is followed by the Gray decode into the
resolution register. The flow holds that path to half a period (5 ns), which leaves the
other 5 ns for a metastable sample to resolve. The differences are summed three taps
at a time, then in three groups, then into raw, one register each, so raw leaves 4
periods after its newer sample edge. The correction registers coef, mid and shift,
which are held while the converter runs, so that no multiplier path starts at a pin.
Each Horner multiply-add takes six registers (two-bit slice products, their sums in
fours and in pairs, the full product scaled by 2^-shift, the coefficient added, the
saturation), and rounding and the output clamp take two more, so dout leaves 27 periods
after raw. Each period holds at most one adder, which is what ss_n40C_1v60 allows at
100 MS/s: the worst setup slack there is 0.136 ns (flow testbench, CI check of commit
88cbbe2).

The correction takes its mode from a flip-flop loaded with slow as run rises, not from
the pin. slow may change as soon as en falls, and the last two raws of a run are still
leaving then. The logic testbench first found them corrected with the new mode's
scaling.

### Correction

With r = raw in slow mode or 4 raw in fast mode, d = r - mid and u = d / 2^shift, the
correction computes

    dout = r + c0 + c1 u + c2 u^2 + c3 u^3 + c4 u^4

in units of r with 4 fraction bits. The coefficients are 12-bit two's complement with 3
fraction bits. The polynomial holds only the bow, so the coefficients stay small. In
integers, a 24-bit accumulator starts at 32 c4 and each of c3 to c0 gives
acc = sat(floor(acc d / 2^shift) + 32 c), and then dout = clamp(16 r + floor((acc + 8) / 16)).
scripts/fit.tcl holds the same arithmetic bit for bit (fit::horner).

In ngspice the coefficients, mid and shift reach the RTL's pins from correction.hex in
the run folder, seven 16-bit hex words (c0 c1 c2 c3 c4 mid shift), read with $readmemh.

## Fit

scripts/fit.tcl reads a DC sweep of (vin, mean raw) pairs. It fits the raw line by least
squares, whose gain and offset are reported untrimmed, and then the least-squares
degree-4 polynomial in u that, added to r, lands on that line. mid is the middle of the
swept r and 2^shift the next power of two above half its range, so u stays within 1.
A sweep file must declare its mode and number of points and end with an end line, so a
truncated file is refused.

The coefficients hold near the temperature of the sweep that made them. Fit the part at
the temperature where it runs and fit again when that moves. Every figure here fits at
its own corner, and a fit made at one end of the temperature range misses the
specification's 46 dB at the other end. No testbench here fits at one temperature and
converts at another: that loss was found with a phase-domain model of the quantizer
built on transistor DC sweeps of the extracted core, which is not part of the project.

## Real-number model

rtl/model/nave_tally_core_model.sv stands in for the analog core and drives the same
logic RTL in Verilator (rtl/model/nave_tally_model_bench.sv, `make model`). It reads
like its equations. The follower is one pole at its closed-loop bandwidth f_bw followed
by its DC transfer g(v), and the ring's phase phi, counted in edges, integrates its
tuning curve f(vring):

    vin_f' = 2 pi f_bw (vin + n(t) - vin_f)
    vring  = g(vin_f) + kappa (d g(vin_f) / dt)^2
    phi'   = 22 f(vring)

The second term of vring is the follower's two-tone product: M1's VSG bends with the
compensation current that flows through it, and that current follows vring's slope. The
slope is taken once a step from g at this step's and the previous step's vin_f, both in
the present mode's table, and it is held at the steepest full-scale sine of the mode's
band (pi times the band times vring's range), because kappa was measured with in-band
tones and a step would square a far larger slope. The noise reaches the slope term too,
and at tt it adds about 2 uVrms in band against 26 uVrms of input noise (a replay of the
follower step, not kept).

Edge e of the 22 tap-clock edges leaves when phi passes its measured phase theta_e
(mod 22), and the tap clock changes level d_e + l_k later, where d_e is that edge's
shifter and clock-buffer delay and l_k the tap clock's latency in the logic. g and f are
natural cubic splines through nine measured points, g has one table for each mode, and
n(t) is seeded white noise. The step is 20 ps, and an edge's crossing time is
interpolated inside its step.

| Parameter | Source, at the corner and mismatch sample of the run |
|---|---|
| g(v), fast mode | mean vring at nine DC inputs, core on transistors with the ring running (model_ring) |
| g(v), slow mode | g in fast mode plus slow mode's difference from fast mode in DC sweeps of bias and follower under a resistive ring load (model_follower) |
| f(vring) | the ring's own frequency at tap 0 at the same nine inputs (model_ring) |
| theta_e, d_e | every tap and tap-clock crossing at mid-scale. Clock k's rise follows a rise of tap k+1 and its fall a fall of it, as the shifter's latch works (model_ring) |
| f_bw | -3 dB point of vring over vin in .ac, both modes, resistive ring load (model_follower) |
| n(t) | white, at the density that .noise gives for bias and follower over each mode's band, 10 kHz up (model_follower) |
| l_k | tap-clock insertion delays from the flow, less the earliest (flow/tap_latency.txt) |
| kappa, fast mode | Re(P_d / (conj(D1) D2)), with D = j w P, from the phasors P of vring at f1 and f2 and P_d at f2 - f1. The core runs on transistors with the ring running, and two tones at 4.6875 and 6.25 MHz, -3 dBFS together, come through 1 kohm over a 0.64 us record after 0.6 us (model_twotone) |
| kappa, slow mode | 0 |

Before the first feedforward, kappa read -2.44e-16 s^2/V at tt and the model's two-tone
record gave IM2 at -36.7 dBc after correction, against -35.3 dBc on transistors. With the
feedforward into Ib2's own mirror, kappa reads -2.0e-18 to -3.3e-18 s^2/V at slow_cold
over the three mismatch samples, and the block run's product at f2 - f1 reads -62.6 to
-64.2 dBc (model, signoff sim at slow_cold on the tree of commit 22c426d). What is left
on the transistors is not of the slope-squared form, so the model's IM2 no longer follows
the transistors', and that disagreement is listed in signoff/pending. Slow mode carries no
term. Its block run would need 1.3 us of settling and a 2.56 us record, three times the
CPU time of the fast run, so the model's slow two-tone figures must not be quoted.

The follower's large-signal limit lies outside the band, so the model carries none. Ib2
(about 122 uA) runs out against the Miller current only when vring slews faster than
Ib2 / 5.4 pF, about 23 V/us, four times the slope of a full-scale tone at 6.25 MHz. The model
records two tones at -3 and at -1 dBFS together, so its -1 dBFS figure can be set beside
the transistors' twotone_full_tt.

What the model leaves out: the ring's own jitter (ngspice devices are silent in transient,
so the noise is an estimate from .noise and white), the shifter delay's change with vring
(d_e is taken at mid-scale, and a delay that moves slowly with the input only shifts the
sample instants), the ring's load step at run, and the follower's recovery from a
full-range step (see Full-range steps).

The model testbench (benches/model.tcl) runs as one command testbench at each corner and
mismatch sample. It simulates model_ring, model_follower, model_twotone and model_dc on transistors
through signoff's netlists, writes the parameter file, and then runs the model: a
33-level DC staircase in each mode and the Tcl fit, a -3 dBFS tone of 2048 samples in
each mode through the fitted correction, fast-mode two-tone records of 2048 samples at
5.078125 and 5.859375 MHz (bins 104 and 120 of 2048, which are bins 13 and 15 of the
converter's 256-sample two-tone record), at -3 and at -1 dBFS together, and the five
DC inputs of model_dc. model_dc is
the whole converter on transistors (extracted ring and follower, schematic bias) at
those five inputs. The agreement figure is the largest difference of mean raw codes,
in percent of the transistors' full-scale code (top mean less bottom mean).

We found that the ring's frequency depends on the simulator's time step. With a 50 ps
limit the core alone ran 1.1 % slower at fast_hot full scale than in the whole
converter, whose logic events force finer steps, and the model read 1.7 % FS low there.
model_ring therefore limits the step to 20 ps, which lands within 0.13 % of a 5 ps run
in half the time that a 10 ps limit takes.
The CI ring testbench still runs at 50 ps, so its spans and counter margins carry this
1 % of bias at fast_hot full scale (less at the other corners).

### Records on the model

`make records` runs the model testbench once at each corner without mismatch and then
scripts/records.tcl on its parameters and fits: a 257-level fine-ramp INL before and
after correction in both modes, 8192-point spectra of a -3 dBFS tone in both modes, and
SNDR against oversampling ratio from them. `make plots` draws the datasheet's plots from
those records (scripts/plots.gp).

## Verification

Each figure of the specification has a testbench under benches/, named as in the locked
limits. The whole converter runs on transistors with the logic in d_cosim in tone,
dclevels, midscale, startup and power. Codes are read back from the event data that
ngspice writes with eprvcd, in the middle of each clock period (scripts/readback.tcl).

### Corner crossings

`make crossings` runs each block's shortest testbench once, outside CI, at the crossings
that the specification's ranges allow beyond the three corners: fast and hot at the low
supply, and the passives against the transistors. slow_cold is already the slow and
cold crossing. The runs below used the drawn follower and ring, extracted, with the
input range starting at 0.000 V (4 mV below today's), and the follower testbenches ran
in fast mode.

| Crossing | ff, 1.62 V, 85 C, passives low | ss, 1.62 V, -40 C, passives low | ff, 1.98 V, 85 C, passives high |
|---|---|---|---|
| headroom: least VDS - Vdsat (row at least 50 mV) | 157 mV | 55.6 mV (M2) | 164 mV |
| startup_follower: vring settled after ibias | 209 ns | 251 ns | 251 ns |
| startup_follower: vring peak at power-up | 1.196 V | 1.493 V | 1.196 V |
| ring_block: span per fast sample | 62.2 edges | 64.9 edges | 61.7 edges |
| ring_block: monotonic | 1 | 1 | 1 |
| ring_block: shortest tap period at full scale + 5 % | 2.53 ns | 2.79 ns | 2.54 ns |
| lshift: flips at the bottom of the range | yes | yes | yes |
| lshift: flips 0.1 V below the bottom | yes (6.8 ns fall) | yes | no |

Every block keeps working and meets its rows at the crossings. The shortest tap periods
stay above the periods at which the counters are timed (1.30 ns fast, 2.00 ns slow). The
shifter has less room below the bottom of the range with the passives high: it flips at
0.80 V at fast_hot but not at 0.76 V (lshift, fast_hot). The ff crossing at 1.62 V has
no window of its own in vdd, so its ring and shifter windows were set by hand.

### Mismatch

midscale runs three fixed mismatch seeds at every corner in both modes in CI. `make
mismatch` ran ten seeds at slow_cold in fast mode once: the 64-sample spread about the
mean ranged from 0.53 to 1.33 LSB (sigma 0.31 LSB) against the row's 2 LSB, and the mean
code moved by a sigma of 0.81 LSB between seeds (drawn follower and ring, extracted, with
the range starting at 0.000 V).
