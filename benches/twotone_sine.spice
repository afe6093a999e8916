* NAVE-TALLY two-tone, second part: two tones of equal amplitude near the top of the band, 256 samples
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/adc.spice
.include $ROOT/spice/logic.spice
.include $ROOT/benches/fixture.spice

* twotone.tcl sets slow and dbfs (both tones together) ahead of this body.
* Fast mode takes bins 13 and 15, 5.078125 and 5.859375 MHz at 100 MS/s. f2 - f1 lands
* on bin 2 and 2 f1 - f2 on bin 11, both inside the band (bin 16), while 2 f2 - f1 falls
* just outside it at bin 17. Slow mode takes bins 12 and 16, 1.171875 and 1.5625 MHz at
* 25 MS/s, with f2 - f1 on bin 4, 2 f1 - f2 on bin 8 and 2 f2 - f1 out at bin 20.
.param first_cycles={slow > 0.5 ? 12 : 13} second_cycles={slow > 0.5 ? 16 : 15}
.param samples=256 latency=27
.param first_frequency={first_cycles / (samples * period)}
.param second_frequency={second_cycles / (samples * period)}
.param amplitude={(vin_high - vin_low) / 2 * pwr(10, dbfs / 20) / 2}
.param tfirst={ten + 16 * period}

* one sin() a source, in series
vfirst vin_src vin_second sin({vin_mid} {amplitude} {first_frequency} 0)
vsecond vin_second 0 sin(0 {amplitude} {second_frequency} 0)
.csparam tfirst={tfirst}
.csparam samples={samples}
.csparam latency={latency}
.csparam first_cycles={first_cycles}
.csparam second_cycles={second_cycles}
.csparam dbfs={dbfs}

.tran 50p {tfirst + (samples + latency) * period}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout_valid > codes.vcd
echo "period $&period tfirst $&tfirst samples $&samples latency $&latency first_cycles $&first_cycles second_cycles $&second_cycles dbfs $&dbfs" > plan.txt
.endc
