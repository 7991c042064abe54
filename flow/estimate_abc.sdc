# the flow's driver and load for abc on sky130hd
set_driving_cell sky130_fd_sc_hd__buf_1
set_load 0.005
