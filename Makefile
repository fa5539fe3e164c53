# ==================================================================================================
# Makefile: godualiffilter build: rtl, model, layout, sim, test
# ==================================================================================================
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

# The Verilog-A model, compiled by OpenVAF; the model bench (model/fit_model.py) loads the OSDI file.
OPENVAF ?= openvaf

.PHONY: model
model: $(BUILD)/model/godualiffilter.osdi

$(BUILD)/model/godualiffilter.osdi: model/godualiffilter.va
	@mkdir -p $(@D)
	$(OPENVAF) model/godualiffilter.va -o $@

.PHONY: seqtest flow
# The sequencer's self-checking bench and reset test (Icarus): failures and reset_unknowns.
seqtest:
	bash tests/seq/run.sh $(BUILD)/seqtest

# The sequencer through OpenROAD-flow-scripts (ihp-sg13g2, slow and fast corners): violations and slacks.
flow:
	$(PYTHON) flow/seq_flow.py $(BUILD)/flow

# The drawn core, complex integrator section 1: layout/cint1.py places the kit's PCells and wires them.
# build/layout/cint1.gds is what signoff/cint1.toml checks; it is rebuilt, never committed. signoff does
# not judge antennas, so the kit's antenna deck runs here on the new GDS, which is kept only when the deck
# ran and found nothing: the count of violations is printed, and any, or a deck that gave no report, fails.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3
ANTENNA_DECK := $(KLAYOUT_PATH)/tech/drc/run_drc.py

.PHONY: layout
layout: $(BUILD)/layout/cint1.gds

$(BUILD)/layout/cint1.gds: layout/cint1.py
	@rm -f $@; mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/cint1.py $(@D)/new/cint1.gds
	@rm -rf $(@D)/antenna; $(PYTHON_EXE) $(ANTENNA_DECK) --path=$(@D)/new/cint1.gds --topcell=cint1 --antenna_only \
	  --run_mode=flat --run_dir=$(@D)/antenna > $(@D)/antenna.log 2>&1; st=$$?; \
	  db=$$(ls $(@D)/antenna/*_antenna.lyrdb 2>/dev/null); \
	  if [ -z "$$db" ]; then echo "antenna: the deck gave no report (exit $$st, $(@D)/antenna.log)"; exit 1; fi; \
	  n=$$(grep -c '<item>' $$db); echo "antenna: $$n violations ($$db)"; \
	  if [ $$n -ne 0 ] || [ $$st -ne 0 ]; then grep -o "<category>'[^<]*" $$db | sort | uniq -c; exit 1; fi
	mv $(@D)/new/cint1.gds $@

PYTHON  ?= python3
SIGNOFF ?= signoff
# OpenROAD-flow-scripts, for the sequencer's flow (bench seq_flow, `make flow`)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ACRUN   := $(BUILD)/signoff/godualiffilter.sim.ac/spec/ac/tt

.PHONY: setup sim test pytest signoff

# Python packages that the measurement code, the plot and the tests import.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The main job: the filter at typical, AC. Prints the figures and the rows, writes doc/response.png.
sim: setup rtl layout
	$(SIGNOFF) sim signoff/godualiffilter.toml ac --corner tt --samples 0
	$(PYTHON) -m measure.plot_response $(ACRUN) doc/response.png

pytest: setup
	$(PYTHON) -m pytest -q tests

# The project's tests: pytest, then `signoff run` on each configuration in signoff/. Only SIGNOFF PASS
# is signed off; SIGNOFF OPEN means that all that failed is on signoff/pending.
signoff: setup rtl layout model
	@cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: pytest signoff

# The datasheet's plots, doc/datasheet-{response,wake,thd}.png, and the figures they show (measure/plot_datasheet.py):
# bench ac at the five locked corners, wake at tt, thd at ss_hot (the worst), one run folder each. A run that
# misses a row still gives its curves (signoff sim judges bandwidth, held at tt alone, at every corner); a
# run that gave no figure stops here, and a missing or garbled file stops the plot.
SHEET_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
SHEET_RUNS    := $(foreach c,$(SHEET_CORNERS),ac:$(c):sheet_ac_$(c)) wake:tt:sheet_wake thd:ss_hot:sheet_thd

.PHONY: datasheet-plots
datasheet-plots: setup rtl layout
	@for r in $(SHEET_RUNS); do b=$${r%%:*}; c=$${r#*:}; o=$(BUILD)/$${c#*:}; c=$${c%%:*}; \
	  $(SIGNOFF) sim signoff/godualiffilter.toml $$b --corner $$c --samples 0 --out $$o > $$o.log 2>&1; st=$$?; \
	  echo "== $$b at $$c: exit $$st"; grep '^row ' $$o.log; \
	  if [ $$st -ne 0 ] && { [ $$st -ne 1 ] || ! grep -q '^row .*, missed' $$o.log || \
	    grep -q 'not measured\|gave no value' $$o.log; }; then cat $$o.log; exit 1; fi; done
	$(PYTHON) -m measure.plot_datasheet response doc/datasheet-response.png \
	  $(foreach c,$(SHEET_CORNERS),$(BUILD)/sheet_ac_$(c)/spec/ac/$(c))
	$(PYTHON) -m measure.plot_datasheet wake doc/datasheet-wake.png $(BUILD)/sheet_wake/spec/wake/tt
	$(PYTHON) -m measure.plot_datasheet thd doc/datasheet-thd.png $(BUILD)/sheet_thd/spec/thd/ss_hot

# The mismatch campaign, outside CI: bench ac with 48 fixed-seed samples (seeds 1 to 48; CI's 12 are
# seeds 1 to 12) at tt and ss_cold on MISMATCH_JOBS cores, log in build/mismatch.log, then its table
# (measure/mismatch.py: per corner and output the mean, sd, worst and the counts under 28 and 31 dB) in
# build/mismatch.md, headed by the start time and commit (build/mismatch.started), for doc/mismatch.md.
# A sample under the row's limit is a finding, not a stop: it stays in every figure of the table, and
# signoff exits 1 with the row missed. A run that gave no figure is listed under the table with its
# reason (its guard's line or ngspice's error) and the target exits 1 after printing the table; any other
# error of signoff stops here, and a missing sample or figure, or a garbled file, stops measure/mismatch.py.
MISMATCH_CORNERS := tt,ss_cold
MISMATCH_SAMPLES := 48
MISMATCH_JOBS    ?= 3
MISMATCH_RUN      = $(SIGNOFF) sim signoff/godualiffilter.toml ac --corner $(MISMATCH_CORNERS) \
                    --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(BUILD)/mismatch

.PHONY: mismatch
mismatch: setup rtl layout
	@echo "$$(date -u '+%Y-%m-%d %H:%M') UTC, design at $$(git describe --always --dirty)" > $(BUILD)/mismatch.started
	@$(MISMATCH_RUN) > $(BUILD)/mismatch.log 2>&1; st=$$?; \
	  echo "== mismatch campaign: exit $$st"; grep '^row ' $(BUILD)/mismatch.log; \
	  if [ $$st -ne 0 ] && { [ $$st -ne 1 ] || ! grep -q '^row .*, \(missed\|not measured\)' $(BUILD)/mismatch.log; }; \
	    then cat $(BUILD)/mismatch.log; exit 1; fi
	@$(PYTHON) -m measure.mismatch $(BUILD)/mismatch --corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --title "Campaign started $$(cat $(BUILD)/mismatch.started)" --run "\`$(MISMATCH_RUN)\`" --unmeasured \
	  > $(BUILD)/mismatch.md; st=$$?; cat $(BUILD)/mismatch.md; exit $$st

# The copy spread of section 1's cells over mismatch, outside CI (campaigns/godualiffilter.toml, bench
# copy_spread): 24 mains and 24 couplers, each its own draw, at ss_cold; each sample is one seed (1 to
# COPY_SAMPLES), log in build/copy_spread.log. signoff prints only the range over the samples, so each
# sample's nine figures (m_, zp_, zn_ mean_pct, sd_pct, far_pct) are printed here from its run log; a run
# that failed, or a sample short of its nine figures, stops here.
COPY_SAMPLES := 2
COPY_FIGURES := ^(m|zp|zn)_(mean|sd|far)_pct = [-+0-9.]

.PHONY: copy-spread
copy-spread: setup
	@mkdir -p $(BUILD)
	@$(SIGNOFF) sim campaigns/godualiffilter.toml copy_spread --corner ss_cold --samples $(COPY_SAMPLES) \
	  --out $(BUILD)/copy_spread > $(BUILD)/copy_spread.log 2>&1; st=$$?; \
	  echo "== copy_spread at ss_cold, $(COPY_SAMPLES) samples: exit $$st"; \
	  if [ $$st -ne 0 ]; then cat $(BUILD)/copy_spread.log; exit 1; fi
	@for k in $$(seq 1 $(COPY_SAMPLES)); do log=$(BUILD)/copy_spread/spec/copy_spread/ss_cold_sample_$$k/run.log; \
	  n=$$(grep -cE '$(COPY_FIGURES)' $$log 2>/dev/null); \
	  if [ "$$n" != 9 ]; then echo "copy_spread sample $$k: $${n:-no} figures of 9 in $$log"; exit 1; fi; \
	  echo "sample $$k (seed $$k): $$(grep -E '$(COPY_FIGURES)' $$log | tr '\n' ' ')"; done

# The crossings, outside CI: each block's shortest bench at the corners of crossings/godualiffilter.toml
# beyond the locked five (fast and hot at 1.08 V; passives against transistors), and slow and cold (the
# locked ss_cold) for the benches that carry no row there. One `signoff sim` per bench and corner (one
# ngspice thread each; `make -j4 crossings` runs four at once), each log in build/crossings/BENCH.CORNER.log;
# build/crossings/summary.txt lists every run as ok, missed (a row missed: signoff sim also judges the
# rows held at tt alone) or failed (no value, an error), with its row lines. Every run is made; the target
# fails at the end unless all were ok.
CROSS_CONFIG  := crossings/godualiffilter.toml
CROSS_CORNERS := ss_cold ff_hot_lowv ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSS_BENCHES := cfoa_loop vb_loop bias_char pchsw cint section ac thd
CROSS_DIR     := $(BUILD)/crossings
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/$(b).$(c).result))

.PHONY: crossings cross-force
crossings: $(CROSS_RUNS)
	@cat $^ > $(CROSS_DIR)/summary.txt; cat $(CROSS_DIR)/summary.txt
	@! grep -qv '^    \| ok (exit 0)$$' $(CROSS_DIR)/summary.txt

# One run: BENCH.CORNER.result holds its verdict and row lines; the recipe itself always succeeds.
$(CROSS_DIR)/%.result: cross-force | setup layout
	@mkdir -p $(@D)
	@b=$(basename $*); c=$(subst .,,$(suffix $*)); log=$(CROSS_DIR)/$*.log; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 --out $(CROSS_DIR)/$* > $$log 2>&1; st=$$?; \
	  if [ $$st -eq 0 ]; then res=ok; \
	  elif [ $$st -eq 1 ] && grep -q '^row .*, missed' $$log && ! grep -q 'not measured\|gave no value' $$log; \
	  then res=missed; else res=failed; fi; \
	  { echo "$$b $$c $$res (exit $$st)"; grep '^row ' $$log | sed 's/^/    /'; } > $@; \
	  echo "== $$b at $$c: $$res"
