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

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ACRUN   := $(BUILD)/signoff/godualiffilter.sim.ac/spec/ac/tt

.PHONY: setup sim test pytest signoff

# Python packages that the measurement code, the plot and the tests import.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The main job: the filter at typical, AC. Prints the figures and the rows, writes doc/response.png.
sim: setup rtl
	$(SIGNOFF) sim signoff/godualiffilter.toml ac --corner tt --samples 0
	$(PYTHON) -m measure.plot_response $(ACRUN) doc/response.png

pytest: setup
	$(PYTHON) -m pytest -q tests

# The project's tests: pytest, then `signoff run` on each configuration in signoff/. Only SIGNOFF PASS
# is signed off; SIGNOFF OPEN means that all that failed is on signoff/pending.
signoff: setup rtl
	@cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: pytest signoff
