# ==================================================================================================
# config.mk: OpenROAD-flow-scripts design configuration of the sequencer
# ==================================================================================================
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk   (flow/seq_flow.py runs it and reads the
# reports). The stock flow of the ihp-sg13g2 platform on rtl/seq.sv, with both corners repaired.

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# ---- design
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/seq.sdc
# SystemVerilog (always_ff, logic): read by Yosys' built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# ---- corners: the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan: about 40 cells; a 100 um die leaves the platform's 17.5 um power ring margin
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 20 20 80 80
export PLACE_DENSITY      = 0.40

# ---- timing repair
# ns kept above zero by hold repair, at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# ---- clock tree: the kit's Liberty limits fanout to 8, leaves and root alike
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- run
export TMPDIR            ?= /tmp
