export DESIGN_NAME = ravdrive_seq
export DESIGN_NICKNAME = ravdrive_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ravdrive_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the SDC under a name of its own, which the step after the clock tree reads again
export SEQUENCER_SDC = $(SDC_FILE)

# slow and fast corners, as timed after routing
export SEQUENCER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# die of 50 um square, room for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
# At 0.45 the detailed router spent 16 s of its 24 on three met1 spacing violations between close cells.
export PLACE_DENSITY = 0.35

# a plain buffer at each port, and the smallest clock buffers
# The tree serves ten sinks in a 40 um core, and its buffers draw most of the logic's off current while clk runs.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# timing repair once the clock tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# tie cell padding at every legalisation
export PRE_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# one thread, and nothing that a block this small needs beyond a routed layout
# No routability-driven placement, metrics reports, IR drop analysis or metal fill. GDS is not written.
export NUM_CORES = 1
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# The detailed router takes the access points that global routing found instead of searching again,
# which took 17 s of its 28.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# clock trees behind the enable's gate only
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 -clk_nets {enabled_clk gated_clk} -dont_use_dummy_load
