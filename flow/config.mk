export DESIGN_NAME     = ridvane_trim
export DESIGN_NICKNAME = ridvane_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RIDVANE_ROOT)/rtl/ridvane_trim.sv
export SDC_FILE           = $(RIDVANE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless it is given both
export CORNERS = slow fast

export CORE_UTILIZATION = 30

# Tracks on the cells' pin grid, 0.48 um across and 0.42 um up on Metal1 to Metal5, in place of the platform's.
# With the platform's tracks the router took 4.0 CPU minutes for the whole flow against 2.6 with these, and the
# figures moved by under 0.01 ns.
export MAKE_TRACKS = $(RIDVANE_ROOT)/flow/make_tracks.tcl

export NUM_CORES = 2
