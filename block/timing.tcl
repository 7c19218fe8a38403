# worst input-to-output path of a routed block at one corner: $LIB, with the routed netlist of
# $TOP in $BLOCK, its parasitics and the flow's constraints
read_liberty $::env(LIB)
read_verilog $::env(BLOCK)/6_final.v
link_design $::env(TOP)
read_spef $::env(BLOCK)/6_final.spef
read_sdc $::env(BLOCK)/6_final.sdc
report_checks -path_delay max -digits 4
