NAVE-TALLY follower alone, DC gain from vin to vring under a resistor load

.param slow=0
.include inputs.spice

* bias as the bias cell gives it, a quarter of it in slow mode
.param scale={1 - 0.75*slow}
vdda vdda 0 {vdd}
iib1 ib1 0 {200u*scale}
iib2 vdda ib2 {125u*scale}
ivb vdda vb 10u
xmnb vb vb 0 0 sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs through real source impedances
vsig sig 0 dc {vin_low}
rsig sig vin 1k
von enable 0 {vdd}
ron enable on 50
vslow mode 0 {slow*vdd}
rslow mode slow 50

* force and sense joined, the ring replaced by about 36 uA of poly load at mid-scale
xfvf vdda 0 vin on slow ib1 ib2 vb vring vring fvf
vload vring load 0
xload load 0 0 sky130_fd_pr__res_high_po_0p69 L=68

.csparam vin_low={vin_low}
.csparam vin_high={vin_high}
.csparam vin_mid={vin_mid}

.control
set num_threads=1
save v(vin) v(vring) i(vload)
dc vsig $&vin_low $&vin_high 0.005
let n = length(v(vring)) - 1
let gain = (v(vring)[n] - v(vring)[0]) / (v(vin)[n] - v(vin)[0])
let slope = deriv(v(vring)) / deriv(v(vin))
let gain_min = vecmin(slope)
let gain_max = vecmax(slope)
meas dc load_mid find i(vload) when v(vin)=$&vin_mid
let load_mid_ua = 1e6*load_mid
let vring_bottom = v(vring)[0]
let vring_top = v(vring)[n]
echo "vring_bottom = $&vring_bottom"
echo "vring_top = $&vring_top"
echo "load_mid_ua = $&load_mid_ua"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "gain = $&gain"
.endc
.end
