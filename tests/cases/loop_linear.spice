* Linear loops of known margin in place of the follower, through the loop bench's injection
* The including deck sets slow, vin_low, vin_over, pole_first, drive, and gain_, pole_ and
* load_ of bottom and top.

* A driver of gain -gain with poles at pole_first and pole_ forces through drive ohm into a
* sense input of load_ ohm, so the loop gain is gain load_ / (load_ + drive) over the poles.
* load_ sets Tv and Ti apart, which only the combined double injection undoes.
.param twopi = 6.283185307179586
.subckt follower_loop vdda vssa force vring level=0
.param bottom = {level < 0.5*(vin_low + vin_over) ? 1 : 0}
.param gain = {bottom ? gain_bottom : gain_top}
.param pole = {bottom ? pole_bottom : pole_top}
.param load = {bottom ? load_bottom : load_top}
rsense vring vssa {load}
edrive first vssa vring vssa {-gain}
rfirst first firstpole 1k
cfirst firstpole vssa {1/(twopi*1k*pole_first)}
ebuffer second vssa firstpole vssa 1
rsecond second secondpole 1k
csecond secondpole vssa {1/(twopi*1k*pole)}
eout out vssa secondpole vssa 1
rout out force {drive}
.ends

vdda vdda 0 1.8
vscale scale 0 {4 - 3*slow}
.include ../../benches/loop_injection.spice

.control
set num_threads=1
tran 50p 1020n 580n
linearize v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit)
set filetype=ascii
write loop.raw v(scale) v(fvb) v(svb) v(fvt) v(svt) i(vfib) i(vsib) i(vfit) i(vsit)
.endc
