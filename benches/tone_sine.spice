* NAVE-TALLY tone, second part: 1.171875 MHz at -6 dBFS over 256 samples, fast mode
.param slow=0
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/adc.spice
.include $ROOT/spice/logic.spice
.include $ROOT/benches/fixture.spice

* Three cycles in 256 samples keep the tone on a bin (1.171875 MHz at 100 MS/s).
.param cycles=3 samples=256 latency=27
.param frequency={cycles / (samples * period)}
.param amplitude={(vin_high - vin_low) / 4}
.param tfirst={ten + 16 * period}
vin vin_src 0 sin({vin_mid} {amplitude} {frequency} 0)
.csparam tfirst={tfirst}
.csparam samples={samples}
.csparam latency={latency}
.csparam cycles={cycles}

.tran 50p {tfirst + (samples + latency) * period}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid > codes.vcd
echo "period $&period tfirst $&tfirst samples $&samples latency $&latency cycles $&cycles" > plan.txt
.endc
