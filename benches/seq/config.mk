export DESIGN_NAME = tmseq
export DESIGN_NICKNAME = tmseq
export PLATFORM = sky130hd

export VERILOG_FILES = $(BAGSTACK_ROOT)/rtl/tmseq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BAGSTACK_ROOT)/benches/seq/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# FLOORPLAN
# The core is wide enough for one met4 and one met5 strap of the platform grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# TIMING CORNERS
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAGSTACK_ROOT)/benches/seq/post_cts.tcl
