* First stage of an_buf_x16 against its NMOS
* run through char/ngspice.py
.lib cornerMOShv.lib mos_tt
.temp 25
.param wn1=1.9u nn1=2

.subckt an_inv_x1 A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1
XP0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1
.ends

* first stage
.subckt buf A X VDD VSS
XN1 N A VSS VSS sg13_hv_nmos w={wn1} l=0.45u ng={nn1}
XP1 N A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4
* output stage
XN2 X N VSS VSS sg13_hv_nmos w=10.45u l=0.45u ng=11
XP2 X N VDD VDD sg13_hv_pmos w=29.44u l=0.4u ng=16
.ends

VDD vdd 0 3.3
* input edge
VIN a 0 PWL(0 0 1n 0 1.1n 3.3 6n 3.3 6.1n 0)

* driver
XD a d vdd 0 an_inv_x1
* buffer input current
VQ d b 0
XB b x vdd 0 buf

* load: 64 an_inv_x1 inputs, outputs open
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
XL17 x y17 vdd 0 an_inv_x1
XL18 x y18 vdd 0 an_inv_x1
XL19 x y19 vdd 0 an_inv_x1
XL20 x y20 vdd 0 an_inv_x1
XL21 x y21 vdd 0 an_inv_x1
XL22 x y22 vdd 0 an_inv_x1
XL23 x y23 vdd 0 an_inv_x1
XL24 x y24 vdd 0 an_inv_x1
XL25 x y25 vdd 0 an_inv_x1
XL26 x y26 vdd 0 an_inv_x1
XL27 x y27 vdd 0 an_inv_x1
XL28 x y28 vdd 0 an_inv_x1
XL29 x y29 vdd 0 an_inv_x1
XL30 x y30 vdd 0 an_inv_x1
XL31 x y31 vdd 0 an_inv_x1
XL32 x y32 vdd 0 an_inv_x1
XL33 x y33 vdd 0 an_inv_x1
XL34 x y34 vdd 0 an_inv_x1
XL35 x y35 vdd 0 an_inv_x1
XL36 x y36 vdd 0 an_inv_x1
XL37 x y37 vdd 0 an_inv_x1
XL38 x y38 vdd 0 an_inv_x1
XL39 x y39 vdd 0 an_inv_x1
XL40 x y40 vdd 0 an_inv_x1
XL41 x y41 vdd 0 an_inv_x1
XL42 x y42 vdd 0 an_inv_x1
XL43 x y43 vdd 0 an_inv_x1
XL44 x y44 vdd 0 an_inv_x1
XL45 x y45 vdd 0 an_inv_x1
XL46 x y46 vdd 0 an_inv_x1
XL47 x y47 vdd 0 an_inv_x1
XL48 x y48 vdd 0 an_inv_x1
XL49 x y49 vdd 0 an_inv_x1
XL50 x y50 vdd 0 an_inv_x1
XL51 x y51 vdd 0 an_inv_x1
XL52 x y52 vdd 0 an_inv_x1
XL53 x y53 vdd 0 an_inv_x1
XL54 x y54 vdd 0 an_inv_x1
XL55 x y55 vdd 0 an_inv_x1
XL56 x y56 vdd 0 an_inv_x1
XL57 x y57 vdd 0 an_inv_x1
XL58 x y58 vdd 0 an_inv_x1
XL59 x y59 vdd 0 an_inv_x1
XL60 x y60 vdd 0 an_inv_x1
XL61 x y61 vdd 0 an_inv_x1
XL62 x y62 vdd 0 an_inv_x1
XL63 x y63 vdd 0 an_inv_x1
XL64 x y64 vdd 0 an_inv_x1

.control
* first-stage NMOS: fingers and width of each
compose nns values 2 2 2 2 2 3 3 3 3 3
compose wfs values 0.65u 0.75u 0.87u 0.95u 1.0u 0.65u 0.75u 0.87u 0.95u 1.0u
let k = 0
while k < length(nns)
  let nn = nns[k]
  let wn = nns[k]*wfs[k]
  alterparam nn1 = $&nn
  alterparam wn1 = $&wn
  reset
  tran 1p 11n
  * x falls after a rises, x rises after a falls
  meas tran tbf trig v(b) val=1.65 fall=1 targ v(x) val=1.65 fall=1
  meas tran tbr trig v(b) val=1.65 rise=1 targ v(x) val=1.65 rise=1
  meas tran tpf trig v(a) val=1.65 rise=1 targ v(x) val=1.65 fall=1
  meas tran tpr trig v(a) val=1.65 fall=1 targ v(x) val=1.65 rise=1
  * output slew 10-90 %
  meas tran sxf trig v(x) val=2.97 fall=1 targ v(x) val=0.33 fall=1
  meas tran sxr trig v(x) val=0.33 rise=1 targ v(x) val=2.97 rise=1
  * charge into b over each edge
  meas tran qf integ i(vq) from=0.5n to=5.5n
  meas tran qr integ i(vq) from=5.5n to=10.5n
  let wfu = wfs[k]*1e6
  let wnu = wn*1e6
  let buf_r = tbr*1e12
  let buf_f = tbf*1e12
  let path_r = tpr*1e12
  let path_f = tpf*1e12
  let slew_r = sxr*1e12
  let slew_f = sxf*1e12
  let cin_r = qr*1e15/3.3
  let cin_f = -qf*1e15/3.3
  echo "size ng $&nn finger_um $&wfu wn_um $&wnu buf_rise_ps $&buf_r buf_fall_ps $&buf_f path_rise_ps $&path_r path_fall_ps $&path_f slew_rise_ps $&slew_r slew_fall_ps $&slew_f cin_rise_fF $&cin_r cin_fall_fF $&cin_f"
  let k = k + 1
end
.endc
.end
