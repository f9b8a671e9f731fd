#===============================================================================
# Makefile.inc  Build rules for the sequencer
#===============================================================================

IVERILOG ?= iverilog

# Restore the default goal afterwards, so that including this file does not
# change what a bare make builds.
sequencer_saved_goal := $(.DEFAULT_GOAL)

# RTL model for d_cosim
build/sequencer.vvp: logic/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $<

# routed netlist from the stock flow, about a minute on two cores
SEQUENCER_PORTS := clk,pd,bit_d,int_reset,ready,dout
build/flow/sequencer.v: logic/sequencer.sv flow/config.mk flow/sequencer.sdc flow/flow.py
	$(PYTHON) flow/flow.py build/flow
	cp build/flow/results/ihp-sg13g2/sequencer/base/6_final.v $@

# the same netlist as kit cells for the power-down bench
build/flow/sequencer.sp: build/flow/sequencer.v flow/netlist.py
	$(PYTHON) flow/netlist.py $< $@ --ports $(SEQUENCER_PORTS)

.PHONY: sequencer
sequencer: build/sequencer.vvp build/flow/sequencer.sp

.DEFAULT_GOAL := $(sequencer_saved_goal)
