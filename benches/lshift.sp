NAVE-TALLY level shifter alone at the bottom of vring and 0.1 V below it

* vring levels
* The bottom follows the corner as in the ring block testbench (1.156 V at slow_cold, 0.863 V
* at fast_hot). The second level is 0.1 V lower, which gives 0.763 V at fast_hot.
* A crossing where vdd does not tell the corner (ff at 1.62 V) sets its bottom in window.
.param window = 0
.param wanted = {window}
.param vbottom = {wanted > 0 ? wanted : (vdd < 1.8 ? 1.000 + (1.80 - vdd)*0.156/0.18 : 1.000 - (vdd - 1.80)*0.137/0.18)}
.param below = 0
.param vtap = {vbottom - 0.10*below}

* supplies and tap edges
* A shifter that does not flip prints flips = 0 and zero delays.
vdda vdda 0 {vdd}
vring vring 0 {vtap}
vedge edgesource 0 pulse(0 {vtap} 2n 200p 200p 20n 40n)
redge edgesource edge 100

* ring section
* Taps a and b carry the ring's own load: the next stage, two shifter gates, a dummy hold
* drain, the drawn ring's tap wiring (3.45 to 3.59 fF extracted) and an estimated 1.0 fF of
* inv_2 drain junction, which the kit's cell netlist leaves out.
xfirst edge 0 0 vring vring tapa sky130_fd_sc_hd__inv_2
xsecond tapa 0 0 vring vring tapb sky130_fd_sc_hd__inv_2
xthird tapb 0 0 vring vring tapc sky130_fd_sc_hd__inv_2
xholda tapa 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdb tapb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwirea tapa 0 4.6f
cwireb tapb 0 4.6f

* shifters
xdut vdda 0 tapa tapb ck lshift
xbefore vdda 0 edge tapa ckbefore lshift
xafter vdda 0 tapb tapc ckafter lshift

* clock loads
xload ck 0 0 vdda vdda clk sky130_fd_sc_hd__clkbuf_2
cload clk 0 25f
xloadbefore ckbefore 0 0 vdda vdda clkbefore sky130_fd_sc_hd__clkbuf_2
cloadbefore clkbefore 0 25f
xloadafter ckafter 0 0 vdda vdda clkafter sky130_fd_sc_hd__clkbuf_2
cloadafter clkafter 0 25f

.control
set num_threads=1
save vdda vring tapb ck
foreach below 0 1
  alterparam below = $below
  reset
  tran 10p 82n
  let vhalf = v(vdda)[0]/2
  let vmid = v(vring)[0]/2

  * second cycle
  meas tran ck_low min v(ck) from=40n to=82n
  meas tran ck_high max v(ck) from=40n to=82n
  let vring_v{$below} = v(vring)[0]
  let flips{$below} = 0
  let rise_ps{$below} = 0
  let fall_ps{$below} = 0
  if ck_low < 0.1*v(vdda)[0]
    if ck_high > 0.9*v(vdda)[0]
      let flips{$below} = 1
      meas tran tap_rise when v(tapb)=$&vmid rise=1 td=40n
      meas tran tap_fall when v(tapb)=$&vmid fall=1 td=40n
      meas tran ck_rise when v(ck)=$&vhalf rise=1 td=40n
      meas tran ck_fall when v(ck)=$&vhalf fall=1 td=40n
      let rise_ps{$below} = (ck_rise - tap_rise)*1e12
      let fall_ps{$below} = (ck_fall - tap_fall)*1e12
    end
  end
  print vring_v{$below} flips{$below} rise_ps{$below} fall_ps{$below}
  destroy all
end
.endc
.end
