#===============================================================================
# Makefile  Build, benches and tests of lucid-copier
#===============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/modulator.toml
CORNER   ?= tt
BENCHES  := int1_step int1_loop int2_loop input_loop offset bias_startup \
            decision shifters wakeup convert powerdown

.PHONY: all convert test deps signoff pending clean $(BENCHES)

all: build/sequencer.vvp

include logic/Makefile.inc

# main job: the whole circuit converting IIN at the typical corner
IIN      ?= 6e-6
convert: all deps
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at iin=$(IIN)

# one bench at one corner, e.g. make int1_step CORNER=ss_cold
$(filter-out convert,$(BENCHES)): all deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Python packages that the measurements and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

test: all deps
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
