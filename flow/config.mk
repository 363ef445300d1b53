# bl_coef on the kit's stock ORFS flow (platform ihp-sg13g2); benches/flow.tcl runs it
# with WORK_HOME in its run folder.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = bl_coef
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SRC)/../rtl/bl_coef.sv)
export SDC_FILE      = $(FLOW_SRC)/bl_coef.sdc

# both Liberty corners loaded, so repair sees slow setup and fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 13 flops, 924 um2 of cells after synthesis. The stock power grid's TopMetal straps need
# a core over about 60 um wide. The ring takes 16.5 um outside the core; the die leaves
# 6 um more, or the ring's vias on Metal3 sat 0.2 um from a pin at the die's edge.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 22.5 22.5 107.5 107.5
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; layer adjustment 0.3 (stock 0.05)
export MAKE_TRACKS = $(FLOW_SRC)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
