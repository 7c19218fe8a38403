# OpenROAD's antenna check on the routed block ($ODB), with the LEF's antenna areas
read_db $::env(ODB)
check_antennas -verbose
