# pads
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground
add_global_connection -net {IOVDD} -pin_pattern {^iovdd$} -power
add_global_connection -net {IOVSS} -pin_pattern {^iovss$} -ground

# core and slices
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground

# the slices' IOVDD track is the chip's iovdd_core, fed from its own pad through the iovdd_feed slice and joined
# along the row by abutment, so it is a supply net of its own and never the pads' IOVDD
add_global_connection -net {iovdd_core} -inst_pattern {slice_.*} -pin_pattern {^IOVDD$} -power
add_global_connection -net {iovdd_core} -inst_pattern {pad_iovdd_core} -pin_pattern {^pad$} -power

global_connect
