# eucvec_dec (rtl/eucvec_dec.sv) through the kit's stock ORFS flow on sky130hd, run from the
# project's root by flow/run.sh:  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# Work, logs, results and reports go to build/flow (flow/run.sh may name another folder under
# build/, as signoff's run folder); nothing is written under $FLOW_HOME.
export DESIGN_NAME     = eucvec_dec
export DESIGN_NICKNAME = eucvec_dec
export PLATFORM        = sky130hd

EUCVEC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export WORK_HOME = $(EUCVEC_ROOT)/build/flow

# Yosys's own SystemVerilog reader takes the RTL as it is (EUCVEC_COSIM is not defined here)
export VERILOG_FILES        = $(EUCVEC_ROOT)/rtl/eucvec_dec.sv
export VERILOG_INCLUDE_DIRS = $(EUCVEC_ROOT)/rtl
export SDC_FILE             = $(EUCVEC_ROOT)/flow/eucvec_dec.sdc
export IO_CONSTRAINTS       = $(EUCVEC_ROOT)/flow/pins.tcl
# ABC's delay target in ps (the SDC's period is in ns)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Both timing corners in every repair. The kit's extremes of sky130_fd_sc_hd: slow ss at 1.60 V
# and 100 C, fast ff at 1.95 V and -40 C (the decoder's supply is 1.62-1.98 V at -40-85 C; the kit
# has no view above 1.95 V). flow/run.sh also times ss at -40 C and ff at 100 C, and each corner's
# figure is the worse of its two. Synthesis maps with the platform's typical view.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired 0.1 ns past zero, so that the final extraction and timing one corner at a time
# (flow/sta.tcl) keep it positive.
export HOLD_SLACK_MARGIN = 0.1

# Port buffers: the stock choice on sky130hd is a delay cell (clkdlybuf4s15_1, about 0.6 ns and a
# 0.4 ns edge at the slow corner into the core's wire); buf_4 drives the DAC inputs.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# A small block: 22 flip-flops and about a hundred gates.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Two of the machine's cores
export NUM_CORES = 2
