# the routed block's worst path with each stage's load and slews, for tests/test_block.py
read_liberty $::env(LIB)
read_verilog $::env(BLOCK)/6_final.v
link_design $::env(TOP)
read_spef $::env(BLOCK)/6_final.spef
read_sdc $::env(BLOCK)/6_final.sdc
report_checks -path_delay max -digits 5 -fields {slew cap input_pins}
