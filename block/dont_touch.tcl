# before the floorplan: tie the hand-placed row cells to the supplies (the flow's later global
# connections skip an instance that it may not touch), then keep them through remove_buffers,
# repair_design and repair_timing
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells {gt_buffer tap fill}]
