# arbiter_pipeline: constraints for the flow
# The block has no clock. Its segments are timed by block/timing.tcl on a netlist whose
# handshake loops are opened at named pins.
current_design arbiter_pipeline

set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
