# The calibration controller (rtl/ferdub_cal.sv) through the kit's stock OpenROAD flow, sky130hd
# (the ferdub specification, section 5: routed with no violation, no negative slack at the slow and
# fast corners with a 5 % derate). flow/run.sh runs it: make -f $FLOW_HOME/Makefile
# DESIGN_CONFIG=<this file>, in a work folder outside the sources.

# This file's folder; the RTL is one level up.
FERDUB_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ferdub_cal
export DESIGN_NICKNAME = ferdub_cal
export PLATFORM        = sky130hd

# SystemVerilog: the stock synthesis script reads VERILOG_FILES with Yosys's read_slang when
# SYNTH_HDL_FRONTEND is slang (scripts/synth_preamble.tcl); read_verilog would not take the .sv.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(FERDUB_FLOW)/../rtl/ferdub_cal.sv)
export SDC_FILE           = $(FERDUB_FLOW)/constraint.sdc

# Two library corners, each timed and repaired by the flow. The specification's supply runs from
# 1.62 V to 1.98 V over -20 to 85 C; sky130_fd_sc_hd has no Liberty at those exact points, so
# the nearest that bound it: slow = ss, 1.60 V, 100 C; fast = ff, 1.95 V, -40 C (the highest supply
# the kit characterises; 1.98 V is 30 mV above it).
FERDUB_SC_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FERDUB_SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FERDUB_SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns above zero at each corner, so that the final, extracted timing
# keeps a margin over the flow's estimate.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# About 240 cells and 2,500 um2 of standard cells: an 80 um x 80 um core (three met4 and three
# met5 power stripes at the platform's 27 um pitch) in a 90 um x 90 um die, about 40 % filled,
# so that the router finds its way without congestion.
export DIE_AREA   = 0 0 90 90
export CORE_AREA  = 5 5 85 85
export PLACE_DENSITY = 0.45

# Deterministic: one fixed seed (the flow's only one), two cores.
export OR_SEED   = 1
export NUM_CORES = 2
