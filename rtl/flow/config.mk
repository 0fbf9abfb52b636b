export DESIGN_NAME     = lodecyc_ctrl
export DESIGN_NICKNAME = lodecyc_ctrl
export PLATFORM        = sky130hd

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(CTRL_FLOW)/../lodecyc_ctrl.sv)
export SDC_FILE           = $(CTRL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The libraries nearest ss_cold and ff_hot, each a step further out in temperature
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# CELLS
# The repairs may not use the delay cells with 0.5 um devices. The kit's ss models of those
# devices fail their own parameter checks, and five dlygate4sd3_1 drew 350 nA
# at ss_cold in the stand-by bench, far above what the liberty gives.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 \
  sky130_fd_sc_hd__clkdlybuf4s50_2

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# One thread, as the bench shares the machine with the simulations of a sign-off run
export NUM_CORES = 1

# CLOCK TREE
# The tree is built behind the clock gate alone. The PD synchroniser and the gate stay on the
# buffer of their own, which runs in power-down.
export POST_SYNTH_TCL = $(CTRL_FLOW)/keep_free_clock.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk_gated
