# =============================================================================
# Makefile : ATALF build, benches and tests
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/atalf.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
LAYOUT_GDS := build/layout/atalf_amp.gds

.PHONY: all response caps check-caps model model-check layout layout-plot pytest test signoff bench \
        crossings cm-crossings linearity noise-spectrum cmfb-offset clean

# -----------------------------------------------------------------------------
# Typical response
# -----------------------------------------------------------------------------
all: response

# Every bench simulates the drawn op-amp, so its layout comes first.
response: $(LAYOUT_GDS)
	$(SIGNOFF) sim $(CONFIG) response --corner $(CORNER)

bench: $(LAYOUT_GDS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Generated capacitor section
# -----------------------------------------------------------------------------
caps:
	$(PYTHON) circuits/atalf_scnet_design.py --write

check-caps:
	$(PYTHON) circuits/atalf_scnet_design.py --check

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------
MODEL_BUILD := build/model
MODEL_TB    := $(MODEL_BUILD)/atalf_filter_tb.vvp

model: $(MODEL_TB)

$(MODEL_TB): model/atalf_filter.sv model/atalf_filter_tb.sv
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -o $@ $^

# corners of the design script's exact capacitors, ideal and with finite gain
model-check: model
	$(PYTHON) model/design_params.py $(MODEL_TB) $(MODEL_BUILD)

# -----------------------------------------------------------------------------
# Drawn op-amp with its CMFB
# -----------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# The kit's PCell library writes and deletes fixed file names in the temporary
# folder, so two builds at once (the planted faults) need folders of their own.
KLAYOUT_TMP    := $(CURDIR)/build/layout/tmp
KLAYOUT_RUN    := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/atalf_amp.py

layout:
	$(KLAYOUT_RUN)

# the committed picture of the layout
layout-plot:
	$(KLAYOUT_RUN) --png

$(LAYOUT_GDS): layout/atalf_amp.py
	$(KLAYOUT_RUN)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, whole, even after one has failed.
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: check-caps model-check pytest signoff

# -----------------------------------------------------------------------------
# Corner crossings (outside CI)
# -----------------------------------------------------------------------------
CROSSINGS         := sweeps/crossings.toml
CROSSING_CORNERS  := ss_hot ff_cold fast_hot_low slow_cold_high sf fs slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES  := opamp_op settle loop cmratio startup clkorder vcmdiv

# One bench's corners run in turn, because they share its run folder. A
# missed row makes signoff sim exit non-zero, so a run counts as failed only
# when its log holds no figures.
crossings: $(CROSSING_BENCHES:%=build/crossings/%.md)
	cat $^ > build/crossings/table.md
	@echo "crossings: build/crossings/table.md"

build/crossings/%.md: benches/%.sp $(wildcard circuits/*.spice) $(LAYOUT_GDS)
	@mkdir -p build/crossings
	@rm -f $@.part
	@for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner > build/crossings/$*.$$corner.log 2>&1; \
	    echo "## $* at $$corner" >> $@.part; \
	    if grep -q "^$* $$corner[ :]" build/crossings/$*.$$corner.log; then \
	        grep "^$* $$corner[ :]\|^row " build/crossings/$*.$$corner.log >> $@.part; \
	    else \
	        echo "run failed, see build/crossings/$*.$$corner.log" >> $@.part; \
	    fi; \
	    echo >> $@.part; \
	done
	@mv $@.part $@

# The cmtone bench's output CM with its 0.5 Vpp tone, without mismatch, at
# the twelve crossings of supply and temperature with tt, ss and ff (outside
# CI); CI's cm_tone row takes ten seeds at two of them.
cm-crossings: $(LAYOUT_GDS)
	$(SIGNOFF) sim $(CONFIG) cmtone --corner tt,slow_cold,fast_hot --at vdd=1.08,1.32 --at temp=-40,85 \
	    --samples 0 -j 2 --out build/cm_crossings

# -----------------------------------------------------------------------------
# Long model records against the transistors (outside CI)
# -----------------------------------------------------------------------------
LONG          := build/long
LONG_CORNERS  := tt slow_cold fast_hot
LONG_CIRCUITS := $(wildcard circuits/*.spice) $(LAYOUT_GDS)

linearity: model $(LONG_CORNERS:%=$(LONG)/model_corner.%.log) $(LONG_CORNERS:%=$(LONG)/tone.%.log)
	$(PYTHON) -m measure.long_record linearity $(LONG)
	$(PYTHON) doc/plots/plot_linearity.py $(LONG)

noise-spectrum: model $(LONG_CORNERS:%=$(LONG)/model_corner.%.log) $(LONG_CORNERS:%=$(LONG)/noise.%.log) \
                $(LONG_CORNERS:%=$(LONG)/noise_at.%.log)
	$(PYTHON) -m measure.long_record noise $(LONG)
	$(PYTHON) doc/plots/plot_noise_spectrum.py $(LONG)

# A missed row makes signoff sim exit non-zero (noise misses its row at every
# corner), so a run counts as failed only when its log holds no figures after
# the bench and corner, where a failed run prints the simulator's error. The
# log is the stamp of the run folder beside it. Arguments: bench, corner, name
# of the run, more options.
define LONG_SIM
	@mkdir -p $(LONG)
	@rm -rf $(LONG)/$(3).$(2) $@.part
	-$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2) $(4) --samples 0 -j 1 --out $(LONG)/$(3).$(2) > $@.part 2>&1
	@grep -Eq "^$(1) $(2)[^:]*: [a-z0-9_]+=" $@.part || { echo "$(1) at $(2) failed, see $@.part" >&2; exit 1; }
	@mv $@.part $@
endef

NOISE_CODE := measure/noise.py measure/noise_ktc.py measure/transfer.py

$(LONG)/tone.%.log: benches/tone.sp benches/filter_fixture.inc measure/tone.py $(LONG_CIRCUITS)
	$(call LONG_SIM,tone,$*,tone)

$(LONG)/noise.%.log: $(NOISE_CODE) $(LONG_CIRCUITS)
	$(call LONG_SIM,noise,$*,noise)

# The noise row asks for 85 C, while the block simulations behind the model's
# parameters run at the corner's temperature, so the bench runs at that one too.
$(LONG)/noise_at.%.log: $(LONG)/model_corner.%.log $(NOISE_CODE) $(LONG_CIRCUITS)
	$(call LONG_SIM,noise,$*,noise_at,--at temp=$$(sed -n 's/^\.temp[[:space:]]*//p' \
	    $(LONG)/model_corner.$*/spec/model_corner/$*/header.spice))

$(LONG)/model_corner.%.log: measure/model.py measure/model_run.py $(NOISE_CODE) $(LONG_CIRCUITS)
	$(call LONG_SIM,model_corner,$*,model_corner)

# -----------------------------------------------------------------------------
# CMFB offset over 300 seeds (outside CI)
# -----------------------------------------------------------------------------
# CI's row reads sigma over 10 seeds against 3.3 mV. The design holds 2.2 mV
# over 300 seeds, so that a new draw of the 10 still passes.
CMFB_OFFSET := build/cmfb_offset

cmfb-offset:
	@mkdir -p $(CMFB_OFFSET)
	@status=0; $(SIGNOFF) sim $(CONFIG) cmfb_offset --corner $(CORNER) --samples 300 -j 1 \
	    --out $(CMFB_OFFSET)/run > $(CMFB_OFFSET)/run.log 2>&1 || status=$$?; \
	cat $(CMFB_OFFSET)/run.log; exit $$status

clean:
	rm -rf build
