FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = amprel_sequencer
export DESIGN_NICKNAME = amprel_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/amprel_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's slowest and fastest views, outside the 1.71 to 1.89 V supply range
# at 1.60 V the cold view is slower than the hot one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# dlygate4sd3_1 stops ngspice at ss (negative Pclm and Dsub in its PMOS bin), and the
# routed netlist is simulated at every corner, so hold repair must not pick it
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# the ports face on-macro analog blocks, and a buffer on MASK or READY would only
# lengthen the end of a window
export DONT_BUFFER_PORTS = 1

# the clock trees behind the gates reach 32 flip-flops within about 50 um, and the
# clkbuf_8 and clkbuf_16 of the default trees leak up to three times as much as clkbuf_4
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1

# one access point a pin routes this block clean, where the default three take most of
# the run. These arguments replace the stock ones, so the seed is given here too.
export OR_SEED = 7
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -min_access_points 1 -verbose 1
export NUM_CORES = 1
