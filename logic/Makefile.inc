#===============================================================================
# Makefile.inc  Build rules for the sequencer model
#===============================================================================

IVERILOG ?= iverilog

# Restore the default goal afterwards, so that including this file does not
# change what a bare make builds.
sequencer_saved_goal := $(.DEFAULT_GOAL)

build/sequencer.vvp: logic/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $<

.DEFAULT_GOAL := $(sequencer_saved_goal)
