set_timing_derate -early 0.9500 [get_cells {u_lock*}]
set_timing_derate -late 1.0500 [get_cells {u_lock*}]
