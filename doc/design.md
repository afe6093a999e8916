# NAVE-TALLY design

The converter is an open-loop ring-oscillator quantizer. vin sets the ring's supply
vring through a follower, so the ring's frequency follows the input. The logic counts
the edges of every tap over each sample period, and the count is the output. Because
the counters are never cleared, the phase left at a sample edge is counted in the next
period, and the quantization error is shaped by 1 - z^-1 ("Time-Mode Analog-to-Digital
Conversion Using Standard Cells", Section II). The ring's tuning curve bows, so a
degree-4 polynomial, fitted per part from a DC sweep, maps raw onto a straight line
(the same paper, Section III).

All figures below name the run that made them. They are schematic figures unless they
say otherwise, because nothing is drawn yet.

## Analog core

spice/core.spice joins the four analog blocks. The follower's force pin (the pass
device's drain) and sense pin (M1's source) meet at the ring's rail vring there, so a
testbench can open the loop by instancing the blocks itself.

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vin | input | analog input, 0.010 to 0.360 V full scale, from 1 kohm |
| ibias | input | 40 uA from the bench into an NMOS diode |
| en | input | low holds the follower off and pulls vring to ground |
| slow | input | 1 selects slow mode, changed only while en is low |
| run | input | from the logic, two clk edges after en; low holds tap 0 low |
| ck0 to ck10 | output | tap clocks at 1.8 V, one per level shifter |

### Ring

Eleven sky130_fd_sc_hd__inv_2 stages run from vring. We chose inv_2 over inv_1 for the
span: the ring testbench gives 78 edges per fast sample at tt and 64 at slow_cold
(ring, schematic), against the specification's 32 and our target of 60. A kit NMOS holds
tap 0 low until run rises, and ten identical NMOS with their gates at vssa sit on the
other taps so that every tap carries the same load. Without the hold, a symmetric ring
started from 0 V would leave its metastable point only through rounding error. Each tap
also carries a 2.5 fF capacitor, which estimates the wire and the inverter's drain
junction that the kit's cell netlists leave out. It will be removed once the row is
drawn and extracted.

### Level shifters

Shifter k has NMOS pull-downs on taps k and k+1 and a cross-coupled hvt PMOS pair on
vdda. Its clock is taken from the latch node that tap k+1 pulls down. That node falls
when tap k+1 rises, and it can rise only after tap k+1 falls, so the clock's two edges
follow two different ring edges. The 22 counters therefore see 22 distinct phases and
raw moves in 1 LSB steps. A shifter that fired only on rising taps would pair the
edges of neighbouring shifters and move raw in 2 LSB steps, which leaves the mid-scale
row no room for mismatch. The ring testbench measures the closest pair of the 22
edges at mid-scale as 0.82 of an even spacing at tt (ring, schematic).

The pull-downs are low-threshold devices and the latch PMOS are hvt, so the shifter
still flips at fast_hot with vring at 0.80 V, below the 0.90 V bottom of that corner's
range. It keeps the gate load per tap near 1.8 fF. The two pull-downs differ in width
(0.74 and 0.94 um) to even out the rising and falling clock delays at slow_cold.

## Logic

rtl/ holds the logic in synthesisable SystemVerilog, and ngspice runs it through
d_cosim with Verilator (rtl/cosim.mk builds build/cosim/nave_tally_cosim.so).

| Module | Function |
|---|---|
| nave_tally_counter | 6-bit Gray counter on one edge of a tap clock, state in flip-flops |
| nave_tally_raw | sample register, one period of resolution, Gray to binary, difference modulo 64, adder tree, raw register |
| nave_tally_correction | pipelined Horner correction, two registers per multiply-add |
| nave_tally_logic | top: 22 counters, run synchroniser, raw, correction |
| nave_tally_cosim | simulation wrapper for d_cosim (15-bit input and 30-bit output vectors) |

raw is valid from the second sample edge after run rises, because the first difference
spans the ring's start. From en rising, run takes two clk edges and raw three more, so
the first valid raw leaves the logic 5.5 periods after en.

### Correction

With r = raw in slow mode or 4 raw in fast mode, d = r - mid and u = d / 2^shift, the
correction computes

    dout = r + c0 + c1 u + c2 u^2 + c3 u^3 + c4 u^4

in units of r with 4 fraction bits. The coefficients are 12-bit two's complement with 3
fraction bits. The polynomial holds only the bow, so the coefficients stay small. In
integers, a 24-bit accumulator starts at 32 c4 and each of c3 to c0 gives
acc = sat(floor(acc d / 2^shift) + 32 c), and then dout = clamp(16 r + floor((acc + 8) / 16)).
scripts/fit.tcl holds the same arithmetic bit for bit (fit::horner).

In ngspice the coefficients, mid and shift reach the RTL's pins from correction.txt in
the run folder, one line of seven integers (c0 c1 c2 c3 c4 mid shift).

## Fit

scripts/fit.tcl reads a DC sweep of (vin, mean raw) pairs. It fits the raw line by least
squares, whose gain and offset are reported untrimmed, and then the least-squares
degree-4 polynomial in u that, added to r, lands on that line. mid is the middle of the
swept r and 2^shift the next power of two above half its range, so u stays within 1.
A sweep file must declare its mode and number of points and end with an end line, so a
truncated file is refused.

## Verification

Each figure of the specification has a testbench under benches/, named as in the locked
limits. The whole converter runs on transistors with the logic in d_cosim in tone,
dclevels, midscale, startup and power. Codes are read back from the event data that
ngspice writes with eprvcd, in the middle of each clock period (scripts/readback.tcl).
