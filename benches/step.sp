NAVE-TALLY step: full-range steps on vin, down from full scale + 5 % and back up
.param slow=0
.include inputs.spice
.include ../spice/core.spice
.include ../spice/adc.spice
.include ../spice/logic.spice
.include fixture.spice

* levels
* raw answers a step about 5 periods late, and a level's last 4 periods give its
* final code, so 16 periods a level leave room for 8 periods of settling.
* Each step starts at a rising clock edge.
.param level=16
.param vin_over={vin_low + 1.05 * (vin_high - vin_low)}
.param tdown={ten + level * period + period / 2}
.param tup={tdown + level * period}
.param tend={tup + level * period}
vin vin_src 0 pwl(0 {vin_over} {tdown} {vin_over} {tdown + 1n} {vin_low}
+ {tup} {vin_low} {tup + 1n} {vin_over})

.csparam vdd={vdd}
.csparam level={level}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tend={tend}
.csparam vin_low={vin_low}
.csparam vin_over={vin_over}

.tran 50p {tend}
.control
set num_threads=1
save v(xadc.xcore.vring) v(xadc.xcore.on) v(ibias) v(xadc.xcore.vb)
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid > codes.vcd
echo "period $&period ten $&ten level $&level tdown $&tdown tup $&tup tend $&tend vdd $&vdd vin_low $&vin_low vin_over $&vin_over" > plan.txt

* The post script takes vring, the bias lines and on from this file.
set filetype=ascii
write step.raw v(xadc.xcore.vring) v(xadc.xcore.on) v(ibias) v(xadc.xcore.vb)
.endc
.end
