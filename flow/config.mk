export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/calibration.sdc

# CORNERS
# The flow repairs at both Liberty corners, and the derate is in the SDC. At -40 C the slow
# corner gave less setup slack and the fast one less hold slack than their 100 C views.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# LEAKAGE
# The logic's leakage at ff_100C_1v95 counts in the macro's standby current, so the flow adds no
# port buffers, builds the tree from small clock buffers and fixes hold without the leakiest
# delay cells.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlymetal6s2s_1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# ADDERS AND PLACEMENT
# The kit's half and full adders leak 17 to 18 nW each at ff_100C_1v95, more than the gates that
# ABC builds the same small sums from. Timing-driven placement added eight buf_4 that the
# timing, with 1.9 ns of setup slack left, does not need.
export ADDER_MAP_FILE =
export GPL_TIMING_DRIVEN = 0
