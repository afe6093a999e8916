* Follower and bias for the model: input-referred noise, closed-loop bandwidth and DC
* transfer in both modes, loaded by a resistor drawing the running ring's mean current
.param slow=0
.include $ROOT/benches/inputs.spice

vdda vdda 0 {vdd}
vssa vssa 0 0
vslow_fast slow_fast vssa 0
vslow_slow slow_slow vssa {vdd}

* bias and follower with the bench's reference, and a meter on the pass device
.subckt model_follower vdda vssa vin vring slow
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa 2p
xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb force vring fvf
vforce force vring 0
.ends

* The resistor draws the running ring's mean current at mid-scale, 36.0 uA from
* 1.181 V at tt, as in the noise testbench.
vsig_fast sig_fast vssa dc {vin_mid} ac 1
rsig_fast sig_fast vin_fast 1k
xfast vdda vssa vin_fast vring_fast slow_fast model_follower
xload_fast vring_fast vssa vssa sky130_fd_pr__res_high_po_0p69 l=68.5

vsig_slow sig_slow vssa dc {vin_mid} ac 1
rsig_slow sig_slow vin_slow 1k
xslow vdda vssa vin_slow vring_slow slow_slow model_follower
xload_slow vring_slow vssa vssa sky130_fd_pr__res_high_po_0p69 l=68.5

.csparam vin_low={vin_low}
.csparam vin_high={vin_high}
.csparam dc_step={(vin_high - vin_low) / 64}

.nodeset v(vring_fast)=1.2 v(xfast.ib2)=1.3 v(xfast.ib1)=0.35
.nodeset v(vring_slow)=1.2 v(xslow.ib2)=1.3 v(xslow.ib1)=0.35

.control
set num_threads=1

* noise of the bias and follower, the source's own taken out
noise v(vring_fast) vsig_fast dec 20 10k 6.25meg 1
setplot noise2
let fast_uvrms = 1e6*sqrt(inoise_total^2 - inoise_total_rsig_fast^2)
echo "fast_uvrms = $&fast_uvrms"
noise v(vring_slow) vsig_slow dec 20 10k 1.5625meg 1
setplot noise4
let slow_uvrms = 1e6*sqrt(inoise_total^2 - inoise_total_rsig_slow^2)
echo "slow_uvrms = $&slow_uvrms"

* closed-loop bandwidth
* The -3 dB point is taken against the gain at 10 kHz.
ac dec 50 10k 1g
let fast_gain = mag(v(vring_fast))
let slow_gain = mag(v(vring_slow))
let fast_edge = fast_gain[0]/sqrt(2)
let slow_edge = slow_gain[0]/sqrt(2)
meas ac fast_bandwidth_hz when fast_gain=$&fast_edge fall=1
meas ac slow_bandwidth_hz when slow_gain=$&slow_edge fall=1
let fast_low_gain = fast_gain[0]
let slow_low_gain = slow_gain[0]
echo "fast_low_gain = $&fast_low_gain"
echo "slow_low_gain = $&slow_low_gain"
echo "fast_bandwidth_hz = $&fast_bandwidth_hz"
echo "slow_bandwidth_hz = $&slow_bandwidth_hz"

* DC transfer in both modes
* Every eighth step is one of the ring testbench's nine levels, so the model can take
* slow mode's difference from fast mode at each of them. Steps eight times as long
* left one point 0.8 mV off the line at tt. A vector made by let lives in the plot of
* its analysis, so each sweep is written out before the next.
dc vsig_fast $&vin_low $&vin_high $&dc_step
let point = 0
while point < length(v(vring_fast))
  let vin_point = v(sig_fast)[point]
  let vring_point = v(vring_fast)[point]
  echo "fast $&point $&vin_point $&vring_point" >> transfer.txt
  let point = point + 1
end
dc vsig_slow $&vin_low $&vin_high $&dc_step
let point = 0
while point < length(v(vring_slow))
  let vin_point = v(sig_slow)[point]
  let vring_point = v(vring_slow)[point]
  echo "slow $&point $&vin_point $&vring_point" >> transfer.txt
  let point = point + 1
end
echo "done" > follower.txt
.endc
