# Power pins first: global_connect skips cells that are dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
