* NAVE-TALLY tone, first part: DC staircase for the fit, in the mode that the script sets
.include $ROOT/benches/inputs.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/adc.spice
.include $ROOT/spice/logic.spice
.include $ROOT/benches/fixture.spice

.param settle=6 average=16 steps=8
.param tfirst={ten + 8 * period}
.param tlevel={(settle + average) * period}
.param vstep={(vin_high - vin_low) / steps}
vin vin_src 0 pwl(0 {vin_low} {tfirst + tlevel} {vin_low}
+ {tfirst + tlevel + 1n} {vin_low + vstep} {tfirst + 2 * tlevel} {vin_low + vstep}
+ {tfirst + 2 * tlevel + 1n} {vin_low + 2 * vstep} {tfirst + 3 * tlevel} {vin_low + 2 * vstep}
+ {tfirst + 3 * tlevel + 1n} {vin_low + 3 * vstep} {tfirst + 4 * tlevel} {vin_low + 3 * vstep}
+ {tfirst + 4 * tlevel + 1n} {vin_low + 4 * vstep} {tfirst + 5 * tlevel} {vin_low + 4 * vstep}
+ {tfirst + 5 * tlevel + 1n} {vin_low + 5 * vstep} {tfirst + 6 * tlevel} {vin_low + 5 * vstep}
+ {tfirst + 6 * tlevel + 1n} {vin_low + 6 * vstep} {tfirst + 7 * tlevel} {vin_low + 6 * vstep}
+ {tfirst + 7 * tlevel + 1n} {vin_low + 7 * vstep} {tfirst + 8 * tlevel} {vin_low + 7 * vstep}
+ {tfirst + 8 * tlevel + 1n} {vin_high})
.csparam tfirst={tfirst}
.csparam tlevel={tlevel}
.csparam settle={settle}
.csparam average={average}
.csparam levels={steps + 1}
.csparam vin_low={vin_low}
.csparam vin_high={vin_high}

.tran 50p {tfirst + (steps + 1) * tlevel}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid > codes.vcd
echo "period $&period tfirst $&tfirst tlevel $&tlevel settle $&settle average $&average levels $&levels vin_low $&vin_low vin_high $&vin_high" > plan.txt
.endc
