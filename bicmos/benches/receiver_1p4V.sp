* an_inv_x1 at VDD 3.3 V receiving a BiCMOS driver's high level of 1.4 V (second review, case 1)
* Run by `make receiver-1p4V` in build/bicmos/receiver_1p4V/, on the netlist that
* `signoff extract signoff/anvek.toml an_inv_x1` writes; typical corner, 25 C.
.lib cornerMOShv.lib mos_tt
.include ../../extracted/an_inv_x1.spice
.temp 25
VDD vdd 0 3.3
VIN a 0 1.4
X1 a y vdd 0 an_inv_x1
.control
op
print v(y)
print -i(vdd)
dc VIN 0 3.3 0.001
meas dc vp when v(y)=v(a)
let dvdv = deriv(v(y))
meas dc vil when dvdv=-1 cross=1
meas dc vih when dvdv=-1 cross=last
.endc
.end
