NAVE-TALLY midscale: 64 raw codes at a mid-scale DC input
.param slow=0
.include inputs.spice
.include ../spice/core.spice
.include ../spice/adc.spice
.include ../spice/logic.spice
.include fixture.spice

.param samples=64
.param tfirst={ten + 12 * period}
vin vin_src 0 dc {vin_mid}
.csparam tfirst={tfirst}
.csparam samples={samples}

.tran 50p {tfirst + samples * period}
.control
run
eprvcd raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid > codes.vcd
echo "period $&period tfirst $&tfirst samples $&samples" > plan.txt
.endc
.end
