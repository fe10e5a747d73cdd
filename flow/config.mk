FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL := $(abspath $(FLOW_SOURCES)/../rtl)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = slake_ctrl
export DESIGN_NICKNAME = slake_ctrl
export PLATFORM = sky130hd

# the package first, since slang elaborates every file at once
export VERILOG_FILES = $(RTL)/slake_registers_pkg.sv $(RTL)/slake_registers.sv $(RTL)/slake_tap_counter.sv \
  $(RTL)/slake_lock_detect.sv $(RTL)/slake_sequencer.sv $(RTL)/slake_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/slake_ctrl.sdc

# the SDC is in ns, and the tap period is the shorter
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ABC restructures the adders itself; mapped to the kit's half adders first, they stay ripple chains
export ADDER_MAP_FILE :=

export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export SLAKE_SDC = $(SDC_FILE)

export NUM_CORES = 2

# no power grid analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
