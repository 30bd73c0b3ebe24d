# thetasf_sar through the stock OpenROAD flow (ORFS) on ihp-sg13g2 / sg13g2_stdcell.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (flow/run.sh passes it); every path is this
# folder's or the rtl/ folder's, and the flow's work goes to the WORK_HOME that run.sh gives.
THETASF_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = thetasf_sar
export PLATFORM    = ihp-sg13g2

# SystemVerilog through the read_slang front end built into yosys (the stock synthesis
# script's SYNTH_HDL_FRONTEND = slang). rtl/thetasf_sar.sv alone: its two clock gates are the
# kit's integrated clock gate sg13g2_lgcp_1, taken from the stdcell Liberty (read before the
# sources, as a cell the design instantiates); rtl/sg13g2_lgcp_1.sv, the simulation model, is
# never read here. The platform lists the cell as dont_use (and its Liberty marks it so): that
# keeps the synthesis and the repairs from inserting it, and leaves these two instances in place
# (flow/run.sh checks that the final netlist holds them).
export VERILOG_FILES      = $(THETASF_FLOW)/../rtl/thetasf_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(THETASF_FLOW)/thetasf_sar.sdc

# The flow's own slow and fast corners: it repairs and reports at both. The kit's stdcell
# Liberty at 1.08 V / 125 C and 1.32 V / -40 C lie outside the chip's slow (1.14 V, 0 C) and
# fast (1.32 V, 70 C) corners, on the pessimistic side of each (setup at slow, hold at fast).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns above zero, so that the routed slack (extracted wires) keeps some
export HOLD_SLACK_MARGIN = 0.1

# A small die: the core at 55 % cell area, square; the platform's 17.5 um margin holds
# its power rings.
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.70

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf buffer, and a
# buffer every 100 um from the root (signoff's notes on ihp-sg13g2).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The clock trees: clk and gclk_s only. The period domain's gated clock gclk_p reaches four
# flops (rtl/thetasf_sar.sv), which the clock gate drives without a tree (a tree of three
# buffers that the stock CTS built for them drew 188 nW at fast with track high, where the
# clock runs on every edge; design run, docs/failures.md). The period count's ripple
# prescaler clocks each of its later stages from the stage before it: those clocks (the SDC's
# generated clocks pre0 ..) each reach one flop and need no tree, and the stock CTS, left to
# find its roots from the SDC's clocks, crashed (signal 11) on them. The stock script's
# arguments as above, with the roots named (CTS_ARGS replaces them whole).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets {clk gclk_s}

# Routing tracks on the cells' grid, and the global router's layer adjustment 0.3
export MAKE_TRACKS   = $(THETASF_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(THETASF_FLOW)/fastroute.tcl

# Fill cells without decaps (placed before detailed routing, they are clean)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing reports at each corner, in the final report's session (after extraction)
export POST_FINAL_REPORT_TCL = $(THETASF_FLOW)/corner_reports.tcl
