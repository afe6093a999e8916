* NAVE-TALLY tone, second part: one tone on a bin of 256 samples
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/adc.spice
.include $ROOT/spice/logic.spice
.include $ROOT/benches/fixture.spice

* tone.tcl sets slow, cycles and fraction (the amplitude over half the input range)
* ahead of this body. Its defaults, fast mode, 3 cycles and 0.5, give the tone_tt row's
* 1.171875 MHz at -6 dBFS. A whole number of cycles in 256 samples keeps the tone on a bin.
.param samples=256 latency=27
.param frequency={cycles / (samples * period)}
.param amplitude={(vin_high - vin_low) / 2 * fraction}
.param tfirst={ten + 16 * period}
vin vin_src 0 sin({vin_mid} {amplitude} {frequency} 0)
.csparam tfirst={tfirst}
.csparam samples={samples}
.csparam latency={latency}
.csparam cycles={cycles}
.csparam fraction={fraction}

.tran 50p {tfirst + (samples + latency) * period}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid > codes.vcd
echo "period $&period tfirst $&tfirst samples $&samples latency $&latency cycles $&cycles fraction $&fraction" > plan.txt
.endc
