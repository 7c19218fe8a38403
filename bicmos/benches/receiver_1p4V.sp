* an_inv_x1 receiving a BiCMOS driver's high level
* run by make receiver-1p4V on the extracted netlist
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
