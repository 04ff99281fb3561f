# The flow's own 6_final.v leaves out fill and tap cells, so the netlist for leakage is written
# again from the routed database with every instance in it.
read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog $::env(RESULTS_DIR)/calibration_cells.v
