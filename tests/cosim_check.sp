NAVE-TALLY logic through d_cosim with square waves on the taps

.param vdd=1.8
.param slow=0
.include ../spice/logic.spice

* ring timing
* Every tap toggles at ftap. Tap k lags tap 0 by k stage delays and is inverted
* when k is odd, as in the 11-stage ring, so the 22 edges are evenly spaced.
.param ftap=230meg
.param period={1/ftap}
.param stage={period/22}
.param edge=100p
.param width={period/2 - edge}

.subckt tap out phase=0
vtap source 0 pulse 0 {vdd} {phase} {edge} {edge} {width} {period}
rtap source out 50
ctap out 0 10f
.ends

xtap0 ck0 tap phase=0
xtap1 ck1 tap phase={1*stage + period/2}
xtap2 ck2 tap phase={2*stage}
xtap3 ck3 tap phase={3*stage + period/2}
xtap4 ck4 tap phase={4*stage}
xtap5 ck5 tap phase={5*stage + period/2}
xtap6 ck6 tap phase={6*stage}
xtap7 ck7 tap phase={7*stage + period/2}
xtap8 ck8 tap phase={8*stage}
xtap9 ck9 tap phase={9*stage + period/2}
xtap10 ck10 tap phase={10*stage}

* clock and controls
vclk clk_source 0 pulse 0 {vdd} 5n {edge} {edge} {5n - edge} 10n
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl 0 0 2n 0 {2n + edge} {vdd}
rrst rst_source rst_n 50
ven en_source 0 pwl 0 0 12n 0 {12n + edge} {vdd}
ren en_source en 50
vslow slow_source 0 {slow*vdd}
rslow slow_source slow 50

xlogic ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 clk rst_n en slow run
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout_valid logic
crun run 0 10f

* read-back bridges, 1 V for a set bit
aread [raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout_valid]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 rv
+ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 yv] readback
.model readback dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p

.control
set num_threads=1

* correction with c4 alone
let c4 = 3
let mid = 229
let shift = 3
* c0 to c3 are 0, then c4, mid (0xe5) and shift in hex
echo 0000 > correction.hex
echo 0000 >> correction.hex
echo 0000 >> correction.hex
echo 0000 >> correction.hex
echo 0003 >> correction.hex
echo 00e5 >> correction.hex
echo 0003 >> correction.hex

save ck0 clk rst_n slow run rv yv r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
+ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15
tran 10p 400n

let rawcode = r0 + 2*r1 + 4*r2 + 8*r3 + 16*r4 + 32*r5 + 64*r6 + 128*r7 + 256*r8
+ + 512*r9 + 1024*r10
let doutcode = y0 + 2*y1 + 4*y2 + 8*y3 + 16*y4 + 32*y5 + 64*y6 + 128*y7 + 256*y8
+ + 512*y9 + 1024*y10 + 2048*y11 + 4096*y12 + 8192*y13 + 16384*y14 + 32768*y15

* stimulus as simulated
meas tran supply find v(rst_n) at=100n
let half = supply/2
meas tran slow_level find v(slow) at=100n
meas tran tap_period trig v(ck0) val=$&half rise=2 targ v(ck0) val=$&half rise=3
meas tran clk_period trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3
let edges_per_sample = 22*clk_period/tap_period
meas tran run_rise when v(run)=$&half rise=1
meas tran raw_valid_rise when rv=0.5 rise=1
meas tran dout_valid_rise when yv=0.5 rise=1

* raw against the edge count
* Codes are read midway between clk edges, 13 valid raws and, 270 ns later, the
* douts of the first three.
let raw_error = 0
let dout_error = 0
let invalid = 0
let scaled_by = 4
if slow_level > half
  let scaled_by = 1
end
let n = 0
repeat 13
  let at_raw = 90n + n*10n
  meas tran raw_now find rawcode at=$&at_raw
  meas tran raw_valid_now find rv at=$&at_raw
  if raw_valid_now < 0.5
    let invalid = invalid + 1
  end
  if abs(raw_now - edges_per_sample) > raw_error
    let raw_error = abs(raw_now - edges_per_sample)
  end

  * dout against the integer rule
  if n < 3
    let at_dout = at_raw + 270n
    meas tran dout_now find doutcode at=$&at_dout
    meas tran dout_valid_now find yv at=$&at_dout
    if dout_valid_now < 0.5
      let invalid = invalid + 1
    end
    let difference = scaled_by*raw_now - mid
    let acc = c4*32
    repeat 4
      let acc = floor(acc*difference/2^shift)
      if acc > 8388607
        let acc = 8388607
      end
      if acc < -8388608
        let acc = -8388608
      end
    end
    let expected = 16*scaled_by*raw_now + floor((acc + 8)/16)
    if expected < 0
      let expected = 0
    end
    if expected > 65535
      let expected = 65535
    end
    if abs(dout_now - expected) > dout_error
      let dout_error = abs(dout_now - expected)
    end
  end
  let n = n + 1
end

let cosim_ok = 0
if raw_error <= 2 & dout_error = 0 & invalid = 0
  let cosim_ok = 1
end
print edges_per_sample invalid
print raw_error dout_error cosim_ok
.endc

.end
