* Whole converter at the model's five DC inputs, fast mode
.param slow=0
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/adc.spice
.include $ROOT/spice/logic.spice
.include $ROOT/benches/fixture.spice

* staircase over full scale
.param settle=6 average=8
.param tfirst={ten + 8 * period}
.param tlevel={(settle + average) * period}
.param vstep={(vin_high - vin_low) / 4}
vin vin_src 0 pwl(0 {vin_low} {tfirst + tlevel} {vin_low}
+ {tfirst + tlevel + 1n} {vin_low + vstep} {tfirst + 2 * tlevel} {vin_low + vstep}
+ {tfirst + 2 * tlevel + 1n} {vin_low + 2 * vstep} {tfirst + 3 * tlevel} {vin_low + 2 * vstep}
+ {tfirst + 3 * tlevel + 1n} {vin_low + 3 * vstep} {tfirst + 4 * tlevel} {vin_low + 3 * vstep}
+ {tfirst + 4 * tlevel + 1n} {vin_high})
.csparam tfirst={tfirst}
.csparam tlevel={tlevel}
.csparam settle={settle}
.csparam average={average}
.csparam vin_low={vin_low}
.csparam vin_high={vin_high}

.tran 50p {tfirst + 5 * tlevel}
.control
set num_threads=1
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid > codes.vcd
echo "period $&period tfirst $&tfirst tlevel $&tlevel settle $&settle average $&average levels 5 vin_low $&vin_low vin_high $&vin_high" > plan.txt
.endc
