* First stage of an_buf_x4 against its width
* run through char/ngspice.py
.lib cornerMOShv.lib mos_tt
.temp 25
.param wn1=0.65u wp1=1.84u

.subckt an_inv_x1 A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
XP0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1
.ends

* first stage
.subckt buf A X VDD VSS
XN1 N A VSS VSS sg13_hv_nmos w={wn1} l=0.45u ng=1
XP1 N A VDD VDD sg13_hv_pmos w={wp1} l=0.4u ng=1
* output stage
XN2 X N VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=4
XP2 X N VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4
.ends

VDD vdd 0 3.3
* input edge
VIN a 0 PWL(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0)

* driver
XD a d vdd 0 an_inv_x1
* buffer input current
VQ d b 0
XB b x vdd 0 buf

* load, outputs open
XL1 x y1 vdd 0 an_inv_x1
XL2 x y2 vdd 0 an_inv_x1
XL3 x y3 vdd 0 an_inv_x1
XL4 x y4 vdd 0 an_inv_x1
XL5 x y5 vdd 0 an_inv_x1
XL6 x y6 vdd 0 an_inv_x1
XL7 x y7 vdd 0 an_inv_x1
XL8 x y8 vdd 0 an_inv_x1
XL9 x y9 vdd 0 an_inv_x1
XL10 x y10 vdd 0 an_inv_x1
XL11 x y11 vdd 0 an_inv_x1
XL12 x y12 vdd 0 an_inv_x1
XL13 x y13 vdd 0 an_inv_x1
XL14 x y14 vdd 0 an_inv_x1
XL15 x y15 vdd 0 an_inv_x1
XL16 x y16 vdd 0 an_inv_x1

.control
* first-stage widths
compose wns values 0.325u 0.39u 0.455u 0.52u 0.585u 0.65u 0.8u 1.0u
compose wps values 0.92u 1.104u 1.288u 1.472u 1.656u 1.84u 1.84u 1.84u
let k = 0
while k < length(wns)
  let wn = wns[k]
  let wp = wps[k]
  alterparam wn1 = $&wn
  alterparam wp1 = $&wp
  reset
  tran 1p 11n
  * x falls after a rises, x rises after a falls
  meas tran tbf trig v(b) val=1.65 fall=1 targ v(x) val=1.65 fall=1
  meas tran tbr trig v(b) val=1.65 rise=1 targ v(x) val=1.65 rise=1
  meas tran tpf trig v(a) val=1.65 rise=1 targ v(x) val=1.65 fall=1
  meas tran tpr trig v(a) val=1.65 fall=1 targ v(x) val=1.65 rise=1
  * charge into b over each edge
  meas tran qf integ i(vq) from=0.5n to=5.5n
  meas tran qr integ i(vq) from=5.5n to=10.5n
  let size = wp/1.84e-6
  let wnu = wn*1e6
  let wpu = wp*1e6
  let buf_r = tbr*1e12
  let buf_f = tbf*1e12
  let path_r = tpr*1e12
  let path_f = tpf*1e12
  let cin_r = qr*1e15/3.3
  let cin_f = -qf*1e15/3.3
  echo "size s $&size wn_um $&wnu wp_um $&wpu buf_rise_ps $&buf_r buf_fall_ps $&buf_f path_rise_ps $&path_r path_fall_ps $&path_f cin_rise_fF $&cin_r cin_fall_fF $&cin_f"
  let k = k + 1
end
.endc
.end
