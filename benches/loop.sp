NAVE-TALLY follower loop gain, ring running, double injection at force and sense

.include inputs.spice
.param vin_over={vin_low + 1.05*(vin_high - vin_low)}

* The follower settles in the operating point, so run only starts the ring.
.param trun=20n

vdda vdda 0 {vdd}
vscale scale 0 {4 - 3*slow}

* one follower with its bias, bench sources, ring and tap clock loads
.subckt follower_loop vdda vssa force vring level=0
iref vssa ibias 40u
rref ibias vssa 10meg
cref ibias vssa 2p
vsig sig vssa {level}
rsig sig vin 1k
vslow mode vssa {slow*vdd}
rslow mode slow 50
vrun start vssa pwl(0 0 {trun} 0 {trun + 100p} {vdd})
rrun start run 50
xbias vdda vssa ibias vin slow ib1 ib2 vb on vring bias
xfvf vdda vssa vin on slow ib1 ib2 vb force vring fvf
xring vdda vssa vring run ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
xload vdda vssa ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 tap_loads
.ends

* tap clock loads as in the converter
.subckt tap_loads vdda vssa ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
xb0 ck0 vssa vssa vdda vdda t0 sky130_fd_sc_hd__clkbuf_2
xb1 ck1 vssa vssa vdda vdda t1 sky130_fd_sc_hd__clkbuf_2
xb2 ck2 vssa vssa vdda vdda t2 sky130_fd_sc_hd__clkbuf_2
xb3 ck3 vssa vssa vdda vdda t3 sky130_fd_sc_hd__clkbuf_2
xb4 ck4 vssa vssa vdda vdda t4 sky130_fd_sc_hd__clkbuf_2
xb5 ck5 vssa vssa vdda vdda t5 sky130_fd_sc_hd__clkbuf_2
xb6 ck6 vssa vssa vdda vdda t6 sky130_fd_sc_hd__clkbuf_2
xb7 ck7 vssa vssa vdda vdda t7 sky130_fd_sc_hd__clkbuf_2
xb8 ck8 vssa vssa vdda vdda t8 sky130_fd_sc_hd__clkbuf_2
xb9 ck9 vssa vssa vdda vdda t9 sky130_fd_sc_hd__clkbuf_2
xb10 ck10 vssa vssa vdda vdda t10 sky130_fd_sc_hd__clkbuf_2
c0 t0 vssa 27f
c1 t1 vssa 27f
c2 t2 vssa 27f
c3 t3 vssa 27f
c4 t4 vssa 27f
c5 t5 vssa 27f
c6 t6 vssa 27f
c7 t7 vssa 27f
c8 t8 vssa 27f
c9 t9 vssa 27f
c10 t10 vssa 27f
.ends

.include loop_injection.spice

.control
set num_threads=1
save v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit) v(xvb.ck0) v(xvt.ck0)
tran 50p 1020n 580n
meas tran ring_bottom_t1 when v(xvb.ck0)=0.8 rise=2
meas tran ring_bottom_t2 when v(xvb.ck0)=0.8 rise=6
meas tran ring_top_t1 when v(xvt.ck0)=0.8 rise=2
meas tran ring_top_t2 when v(xvt.ck0)=0.8 rise=6
let ring_bottom_mhz = 4e-6/(ring_bottom_t2 - ring_bottom_t1)
let ring_top_mhz = 4e-6/(ring_top_t2 - ring_top_t1)
echo "ring_bottom_mhz = $&ring_bottom_mhz"
echo "ring_top_mhz = $&ring_top_mhz"

* The post script finds the margin from these vectors.
linearize v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit)
set filetype=ascii
write loop.raw v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit)
.endc
.end
