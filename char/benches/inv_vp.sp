* Switching point VP of a thick-oxide inverter against its NMOS width
* run through char/ngspice.py
.lib cornerMOShv.lib mos_tt
.temp 25
.param wn=0.65u
VDD vdd 0 3.3
VIN a 0 0
XN y a 0 0 sg13_hv_nmos w={wn} l=0.45u ng=1
XP y a vdd vdd sg13_hv_pmos w=1.84u l=0.4u ng=1
.control
foreach w 0.5u 0.6u 0.65u 0.7u 0.8u 0.9u
  alterparam wn = $w
  reset
  echo "wn = $w"
  dc VIN 0 3.3 0.001
  meas dc vp when v(y)=v(a)
end
.endc
.end
