NAVE-TALLY startup: periods from en until raw settles, at three inputs
.param slow=0
.include inputs.spice
.include ../spice/core.spice
.include ../spice/adc.spice
.include ../spice/logic.spice

* Three enables in one run, with en low for 6 periods between them and the
* input changed while it is low. The first starts from power-up.
.param on=20 off=6
.param tcycle={(on + off) * period}
.param en_on={on * period - 100p} en_cycle={tcycle}
.include fixture.spice

vin vin_src 0 pwl(0 {vin_low} {ten + tcycle - 4 * period} {vin_low}
+ {ten + tcycle - 4 * period + 1n} {vin_mid} {ten + 2 * tcycle - 4 * period} {vin_mid}
+ {ten + 2 * tcycle - 4 * period + 1n} {vin_high})
.csparam tcycle={tcycle}
.csparam on={on}

.tran 50p {ten + 2 * tcycle + on * period}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid > codes.vcd
echo "period $&period ten $&ten tcycle $&tcycle on $&on starts 3" > plan.txt
.endc
.end
