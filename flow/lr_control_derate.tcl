# lr_control derate and input drive

# Re-applied at each step that repairs timing, because the SDC that the flow writes between steps drops them.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
