# the routed block's delays for Icarus: the typical Liberty, the final netlist and its extracted
# parasitics; paths come from the environment, else the build's own
proc setting {name fallback} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $fallback
}
set liberty [setting LIBERTY lib/anvek_typ_3p3V_25C.lib]
set netlist [setting NETLIST build/block/6_final.v]
set sdc [setting SDC build/block/6_final.sdc]
set spef [setting SPEF build/block/6_final.spef]
set sdf [setting SDF build/block/6_final.sdf]

read_liberty $liberty
read_verilog $netlist
link_design comparator_top
# the output loads and input drivers of the flow
read_sdc $sdc
read_spef $spef
# each delay as (min::max), the typical left empty: Icarus reads it with -Tmax; 0.1 ps steps
write_sdf -digits 4 $sdf
