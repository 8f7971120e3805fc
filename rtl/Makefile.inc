# SEQUENCER FOR D_COSIM
RTL_BUILD_DIR := build/rtl
SEQUENCER_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: cosim
cosim: $(RTL_BUILD_DIR)/sequencer_cosim.vvp

$(RTL_BUILD_DIR)/sequencer_cosim.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)
