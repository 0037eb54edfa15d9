# Sequencer cosimulation image for ngspice's d_cosim (Icarus)

LOGIC_BUILD ?= build/logic
IVERILOG ?= iverilog

SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: logic-cosim logic-clean

logic-cosim: $(LOGIC_BUILD)/sequencer_cosim.vvp

$(LOGIC_BUILD)/sequencer_cosim.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

logic-clean:
	rm -rf $(LOGIC_BUILD)
