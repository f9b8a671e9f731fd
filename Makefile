#===============================================================================
# Makefile  Build, benches and tests of lucid-copier
#===============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/modulator.toml
CORNER   ?= tt
JOBS     ?= 4
BENCHES  := int1_step int1_loop int2_loop input_loop offset bias_startup bias_wake \
            decision shifters wakeup convert powerdown input_tone logic flow model

.PHONY: all convert overload span_top comparator_threshold dac_mismatch crossings test deps signoff times pending clean $(BENCHES)
.PHONY: model_corners plots plot_deps plot_spectrum plot_wakeup plot_int1_step

all: deps sequencer build/layout/integrator1.gds build/model_bench.vvp

# drawn first integrator, and the picture of it in doc/
.PHONY: layout
layout: build/layout/integrator1.gds
build/layout/integrator1.gds: layout/integrator1.py
	$(PYTHON) layout/integrator1.py $@
doc/integrator1_layout.png: build/layout/integrator1.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

include logic/Makefile.inc

# loop's real-number model with the sequencer, for Icarus; the model bench
# compiles its own copy in its run folder
MODEL_SOURCES := logic/sequencer.sv model/modulator.sv model/model_bench.sv
build/model_bench.vvp: $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s model_bench -o $@ $^

# model bench at the three corners, two at a time (about 6 minutes each)
model_corners: all deps
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2

# main job: the whole circuit converting IIN at the typical corner
IIN      ?= 6e-6
convert: all deps
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at iin=$(IIN)

# one bench at one corner, e.g. make int1_step CORNER=ss_cold
$(filter-out convert,$(BENCHES)): all deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# overload recovery at the three corners, too long for CI (over an hour a corner)
overload: all deps
	$(SIGNOFF) sim $(CONFIG) overload --corner tt,ss_cold,ff_hot -j 1

# comparator threshold and hysteresis under mismatch, 30 fixed-seed samples
# at tt, outside CI (about 80 s a sample); figures in the design notes
comparator_threshold: all deps
	$(SIGNOFF) sim $(CONFIG) comparator_offset --corner tt --samples 30 -j $(JOBS)

# DAC levels and reference under mismatch, 30 fixed-seed samples at tt,
# outside CI (about 80 s a sample); table in build/dac_mismatch/levels.csv
dac_mismatch: all deps
	$(SIGNOFF) sim $(CONFIG) dac_levels --corner tt --samples 30 -j $(JOBS) \
	  --out build/dac_mismatch/runs
	$(PYTHON) bench/dac_mismatch.py build/dac_mismatch/runs --samples 30 \
	  --table build/dac_mismatch/levels.csv

# top of the span, 20 uA at the three corners, outside CI (about 40 minutes a corner)
span_top: all deps
	$(SIGNOFF) sim $(CONFIG) convert --corner tt,ss_cold,ff_hot --at iin=20e-6 -j 3

# block benches at the crossing corners, one run at a time, outside CI
CROSSING_CONFIG  := bench/crossings.toml
CROSSINGS        := ss_cold_typ,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES ?= bias_startup input_loop shifters powerdown int1_loop \
                    int2_loop decision int1_step
crossings: all deps
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $(CROSSINGS) -j 1 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; \
	done; \
	$(PYTHON) bench/crossings.py build/crossings > build/crossings/table.md || status=1; \
	echo "table in build/crossings/table.md"; exit $$status

# Python packages that the measurements and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest klayout

# matplotlib for the datasheet's plots only, which CI does not draw
plot_deps:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

test: all deps
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn block first; the last line is the main verdict
signoff: all
	$(SIGNOFF) run signoff/integrator1.toml
	$(SIGNOFF) run $(CONFIG)

# analysis time of every run of the last sign-off, from each run's rusage,
# against the cap of one run and the budget of the whole sign-off
times:
	$(PYTHON) bench/run_times.py build/signoff/integrator1 build/signoff/modulator \
	  --run-minutes 20 --total-minutes 250

pending:
	@cat signoff/pending

#------------------------------------------------------------------------------
# Datasheet plots, outside CI
#------------------------------------------------------------------------------
# Each plot is drawn from its own fresh runs in build/plots into doc/, e.g.
# make plots PLOTS="spectrum wakeup". signoff sim exits 1 for a missed row as
# well as for a failed run, so that status is let pass, and each script
# refuses a run whose log shows a failure or lacks the bench's last figures.
PLOTS            ?= spectrum wakeup int1_step
SPECTRUM_CORNER  ?= ff_hot
WAKEUP_CORNER    ?= tt
INT1_STEP_CORNER ?= tt
INT1_STEP_RUNS   ?= up_normal down_normal
PLOT_RUNS        := build/plots

plots: $(addprefix plot_,$(PLOTS))

# model at the corner of the lowest SNDR (about 6 minutes)
plot_spectrum: all deps plot_deps
	rm -rf $(PLOT_RUNS)/model_$(SPECTRUM_CORNER)
	$(SIGNOFF) sim $(CONFIG) model --corner $(SPECTRUM_CORNER) \
	  --out $(PLOT_RUNS)/model_$(SPECTRUM_CORNER) || [ $$? -eq 1 ]
	$(PYTHON) doc/plots/spectrum.py $(PLOT_RUNS)/model_$(SPECTRUM_CORNER) \
	  --corner $(SPECTRUM_CORNER) -o doc/model_spectrum.png

# bias at the three corners and the sequencer in d_cosim (under a minute)
plot_wakeup: all deps plot_deps
	rm -rf $(PLOT_RUNS)/bias_startup $(PLOT_RUNS)/wakeup
	$(SIGNOFF) sim $(CONFIG) bias_startup --corner tt,ss_cold,ff_hot -j 1 \
	  --out $(PLOT_RUNS)/bias_startup || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) wakeup --corner $(WAKEUP_CORNER) \
	  --out $(PLOT_RUNS)/wakeup || [ $$? -eq 1 ]
	$(PYTHON) doc/plots/wakeup.py --bias $(PLOT_RUNS)/bias_startup \
	  --wakeup $(PLOT_RUNS)/wakeup --corner $(WAKEUP_CORNER) -o doc/wakeup.png

# first integrator's step on its schematic and extracted (about 20 minutes each)
plot_int1_step: all deps plot_deps
	rm -rf $(PLOT_RUNS)/int1_step_schematic $(PLOT_RUNS)/int1_step_extracted
	$(SIGNOFF) sim $(CONFIG) int1_step --corner $(INT1_STEP_CORNER) --schematic \
	  --out $(PLOT_RUNS)/int1_step_schematic || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) int1_step --corner $(INT1_STEP_CORNER) \
	  --out $(PLOT_RUNS)/int1_step_extracted || [ $$? -eq 1 ]
	$(PYTHON) doc/plots/int1_step.py $(PLOT_RUNS)/int1_step_schematic \
	  $(PLOT_RUNS)/int1_step_extracted --corner $(INT1_STEP_CORNER) \
	  --runs $(INT1_STEP_RUNS) -o doc/int1_step.png

clean:
	rm -rf build
