# supply: the cells' Metal1 rails as follow-pins, joined by Metal4 and Metal5 straps
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.44} -pitch {19.2} -offset {4.8}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.26} -pitch {13.44} -offset {3.36}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
