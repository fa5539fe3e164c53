# godualiffilter build. Run from the repository's root; outputs go under build/ (git-ignored).

IVERILOG ?= iverilog
BUILD    := build

.PHONY: rtl
# The sequencer compiled for ngspice's d_cosim (Icarus through ivlng); ip/seq.sp loads build/seq.vvp.
rtl: $(BUILD)/seq.vvp

$(BUILD)/seq.vvp: rtl/seq.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s seq -o $@ rtl/seq.sv

$(BUILD):
	mkdir -p $@
