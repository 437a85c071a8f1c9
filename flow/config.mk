# Nuncal logic on ihp-sg13g2 (sg13g2_stdcell) through the stock OpenROAD flow.
# run.sh calls: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> NUM_CORES=2 finish
# The reason for each setting is in the design notes, Logic flow.
NUNCAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NUNCAL_ROOT := $(patsubst %/,%,$(dir $(NUNCAL_FLOW)))

export DESIGN_NAME     = nuncal_logic
export DESIGN_NICKNAME = nuncal_logic
export PLATFORM        = ihp-sg13g2

# The logic without rtl/clock_gate.sv (a behavioural latch and AND for simulation) and without
# the cosimulation wrapper: flow/clock_gate.sv puts the kit's gating cell sg13g2_lgcp_1 there.
export VERILOG_FILES = $(NUNCAL_ROOT)/rtl/nuncal_logic.sv \
                       $(NUNCAL_ROOT)/rtl/decoder.sv \
                       $(NUNCAL_ROOT)/rtl/trim_table.sv \
                       $(NUNCAL_ROOT)/rtl/trim_engine.sv \
                       $(NUNCAL_FLOW)/clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NUNCAL_FLOW)/constraint.sdc

# Repair and timing at both ends, from the platform's Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
# Setup repair on the worst 5% of the failing endpoints, without the last-gasp pass. These were
# set while the trim engine missed 4 ns by 2.5 ns, where full repair only buffered its paths;
# the pipelined logic leaves the repair little to do, and they keep the run short.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1

# Synthesis: the flow's own ABC run only, with Yosys's synth running its ABC pass too
# (-noabc gave more cells and a worse slack on this logic)
export SYNTH_ARGS =

# Floorplan and placement: two empty sites each side of every cell give the router room to
# reach the Metal1 pins
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Tracks on the cells' grid, and a global route that leaves 70% of each layer free
export MAKE_TRACKS   = $(NUNCAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NUNCAL_FLOW)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too; buf_4 leaves drive up to 8 sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_4

# Port budgets follow the tree: repair timing after CTS only once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NUNCAL_FLOW)/post_cts.tcl

# scan_en gates the clock ahead of the port budgets' reference register, where the flow's
# metric reports can hang; the bench reads its own figures
export SKIP_REPORT_METRICS = 1

# Filler cells only: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One seed for repeatable results
export OR_SEED = 1
