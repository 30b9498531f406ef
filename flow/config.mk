# ORFS design configuration of clkgen; flow/run.py sets CLKGEN_ROOT
export DESIGN_NAME = clkgen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CLKGEN_ROOT)/rtl/clkgen.sv
export SDC_FILE = $(CLKGEN_ROOT)/flow/clkgen.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export CLKGEN_SDC = $(CLKGEN_ROOT)/flow/clkgen.sdc

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# slow and fast repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ip/clkgen.sp is typed out from rtl/clkgen.sv, so no cell of it may be resized or removed
export POST_SYNTH_TCL = $(CLKGEN_ROOT)/flow/dont_touch.tcl

# CLK drives two flops and the phase select gate through its own two inverters,
# so no tree is built. Rooted anywhere lower, the tree builder follows the clock
# into the phase logic and stops on its dont_touch cells (ODB-0370).
export CTS_ARGS = -clk_nets CLK
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CLKGEN_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(CLKGEN_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CLKGEN_ROOT)/flow/fastroute.tcl

# decap cells placed as fill break the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
