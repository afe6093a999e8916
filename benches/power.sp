NAVE-TALLY power: analog core supply power, fast mode, full-scale input
.param slow=0
.include inputs.spice
.include ../spice/core.spice
.include ../spice/adc.spice
.include ../spice/logic.spice
.include fixture.spice

* The ring draws most at the top of the range, so that is where we measure.
* The bench's 40 uA bias is drawn from vdda and counts.
vin vin_src 0 dc {vin_high}
.param tfrom={ten + 8 * period} tto={ten + 18 * period}

.tran 50p {tto}
.meas tran idda avg i(vdda) from={tfrom} to={tto}
.meas tran core_mw param='-idda * vdd * 1000'
.end
