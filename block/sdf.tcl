# the routed block's delays for Icarus: the typical Liberty (or $LIBERTY), the final netlist of $TOP
# in $BLOCK and its extracted parasitics, written to $BLOCK/6_final.sdf (or $SDF)
proc setting {name fallback} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $fallback
}
foreach name {BLOCK TOP} {
  if {![info exists ::env($name)]} { error "sdf.tcl: no \$$name" }
}
set block $::env(BLOCK)
set liberty [setting LIBERTY lib/anvek_typ_3p3V_25C.lib]
set sdf [setting SDF $block/6_final.sdf]

read_liberty $liberty
read_verilog $block/6_final.v
link_design $::env(TOP)
# the output loads and input drivers of the flow
read_sdc $block/6_final.sdc
read_spef $block/6_final.spef
# each delay as (min::max), the typical left empty: Icarus reads it with -Tmax; 0.1 ps steps
write_sdf -digits 4 $sdf
