# before the floorplan: tie the hand-placed row cells ($DONT_TOUCH) to the supplies (the flow's
# later global connections skip an instance that it may not touch), then keep them through
# remove_buffers, repair_design and repair_timing
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
if {[info exists ::env(DONT_TOUCH)]} {
  foreach name $::env(DONT_TOUCH) {
    # a name that synthesis lost would otherwise pass unkept
    if {[llength [get_cells -quiet $name]] != 1} {
      error "dont_touch.tcl: no instance $name in [current_design]"
    }
    set_dont_touch [get_cells $name]
  }
}
