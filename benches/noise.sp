NAVE-TALLY bias and follower noise, fast mode

* Estimate from .noise: ngspice devices are silent in transient.
.param slow=0
.include inputs.spice

vdda vdda 0 {vdd}
vssa vssa 0 0
iref vssa ibias 40u
rref ibias vssa 10meg
vsig sig vssa dc {vin_mid} ac 1
rsig sig vin 1k
vslow slow vssa 0
vhold hold vssa 0

xbias vdda vssa ibias slow ib1 ib2 vb on bias
xfvf vdda vssa vin on slow ib1 ib2 vb vring vring fvf

* The ring is held (tap 0 low) so that the operating point is its static one. Released,
* an odd ring has only its metastable point at DC, with every inverter conducting.
xring vdda vssa vring hold ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ring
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

* The loop nodes get hints, because the held ring makes the operating point hard to find.
.nodeset v(vring)=1.2 v(xfvf.ib2)=1.3 v(xfvf.ib1)=0.35

.control
set num_threads=1
noise v(vring) vsig dec 20 10k 6.25meg 1
setplot noise2

* integrated input-referred noise of each group
let m12 = 0
let part = "inoise_total.m.xfvf.xm1a.msky130_fd_pr__pfet_01v8_hvt"
let m12 = m12 + part^2
let part = "inoise_total.m.xfvf.xm1b.msky130_fd_pr__pfet_01v8_hvt"
let m12 = m12 + part^2
let part = "inoise_total.m.xfvf.xm1c.msky130_fd_pr__pfet_01v8_hvt"
let m12 = m12 + part^2
let part = "inoise_total.m.xfvf.xm1d.msky130_fd_pr__pfet_01v8_hvt"
let m12 = m12 + part^2
let m22 = 0
let part = "inoise_total.m.xfvf.xm2.msky130_fd_pr__pfet_01v8_lvt"
let m22 = m22 + part^2
let m32 = 0
let part = "inoise_total.m.xfvf.xm3.msky130_fd_pr__nfet_01v8"
let m32 = m32 + part^2
let ib12 = 0
let part = "inoise_total.m.xbias.xmn1a.msky130_fd_pr__nfet_01v8"
let ib12 = ib12 + part^2
let part = "inoise_total.m.xbias.xmn1b.msky130_fd_pr__nfet_01v8"
let ib12 = ib12 + part^2
let part = "inoise_total.m.xbias.xmn1c.msky130_fd_pr__nfet_01v8"
let ib12 = ib12 + part^2
let part = "inoise_total.m.xbias.xmn1d.msky130_fd_pr__nfet_01v8"
let ib12 = ib12 + part^2
let ib22 = 0
let part = "inoise_total.m.xbias.xmp2a.msky130_fd_pr__pfet_01v8"
let ib22 = ib22 + part^2
let part = "inoise_total.m.xbias.xmp2b.msky130_fd_pr__pfet_01v8"
let ib22 = ib22 + part^2
let part = "inoise_total.m.xbias.xmp2c.msky130_fd_pr__pfet_01v8"
let ib22 = ib22 + part^2
let part = "inoise_total.m.xbias.xmp2d.msky130_fd_pr__pfet_01v8"
let ib22 = ib22 + part^2
let reference2 = 0
let part = "inoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8"
let reference2 = reference2 + part^2
let part = "inoise_total.m.xbias.xmn2.msky130_fd_pr__nfet_01v8"
let reference2 = reference2 + part^2
let part = "inoise_total.m.xbias.xmp0.msky130_fd_pr__pfet_01v8"
let reference2 = reference2 + part^2
let vb2 = 0
let part = "inoise_total.m.xbias.xmp3.msky130_fd_pr__pfet_01v8"
let vb2 = vb2 + part^2
let part = "inoise_total.m.xbias.xmnb.msky130_fd_pr__nfet_01v8"
let vb2 = vb2 + part^2
let switches2 = 0
let part = "inoise_total.m.xbias.xmw1a.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmw1b.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmw1c.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmw1d.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmv2a.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmv2b.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmv2c.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmv2d.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xms1a.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xms1b.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xms1c.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xms1d.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmpz.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmpd.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmis.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmisp.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmio.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xfvf.xmiop.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmis.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmisp.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2

* ibias detector
let part = "inoise_total.m.xbias.xmnd.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmpu.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmio.msky130_fd_pr__nfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total.m.xbias.xmiop.msky130_fd_pr__pfet_01v8"
let switches2 = switches2 + part^2
let part = "inoise_total_r.xfvf.xrz.x0.rbody"
let rz2 = part^2
let part = "inoise_total_r.xfvf.xrz.x0.rhead"
let rz2 = rz2 + part^2
let vn2 = m12 + m22 + m32 + ib12 + ib22 + reference2 + vb2 + switches2 + rz2

let m1_uvrms = 1e6*sqrt(m12)
echo "m1_uvrms = $&m1_uvrms"
let m2_uvrms = 1e6*sqrt(m22)
echo "m2_uvrms = $&m2_uvrms"
let m3_uvrms = 1e6*sqrt(m32)
echo "m3_uvrms = $&m3_uvrms"
let ib1_uvrms = 1e6*sqrt(ib12)
echo "ib1_uvrms = $&ib1_uvrms"
let ib2_uvrms = 1e6*sqrt(ib22)
echo "ib2_uvrms = $&ib2_uvrms"
let reference_uvrms = 1e6*sqrt(reference2)
echo "reference_uvrms = $&reference_uvrms"
let vb_uvrms = 1e6*sqrt(vb2)
echo "vb_uvrms = $&vb_uvrms"
let switches_uvrms = 1e6*sqrt(switches2)
echo "switches_uvrms = $&switches_uvrms"
let rz_uvrms = 1e6*sqrt(rz2)
echo "rz_uvrms = $&rz_uvrms"

* the 1 kohm source belongs to the testbench
let source_uvrms = 1e6*inoise_total_rsig
let all_uvrms = 1e6*inoise_total
let vn_uvrms = 1e6*sqrt(vn2)
echo "source_uvrms = $&source_uvrms"
echo "all_uvrms = $&all_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
