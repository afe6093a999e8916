NAVE-TALLY slice: 100 ns of the whole converter at mid-scale, timed
.param slow=0
.include inputs.spice
.include ../spice/core.spice
.include ../spice/adc.spice
.include ../spice/logic.spice
.include fixture.spice

* A 60 ns start, then 100 ns more. The difference of the two CPU times is
* the cost of 100 ns of conversion.
vin vin_src 0 dc {vin_mid}
.control
tran 50p 60n
rusage trantime
tran 50p 160n
rusage trantime
.endc
.end
