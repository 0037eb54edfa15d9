# Sequencer: cosimulation image for ngspice's d_cosim, reset test and flow (Icarus, OpenROAD)

LOGIC_BUILD ?= build/logic
IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: logic-cosim logic-reset logic-flow logic-clean

logic-cosim: $(LOGIC_BUILD)/sequencer_cosim.vvp

$(LOGIC_BUILD)/sequencer_cosim.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

# Compiled at every run, so that a patched source is never judged by an old image
logic-reset:
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s sequencer_reset_tb -o $(LOGIC_BUILD)/sequencer_reset_tb.vvp rtl/sequencer.sv rtl/sequencer_reset_tb.sv
	$(VVP) -n $(LOGIC_BUILD)/sequencer_reset_tb.vvp > $(LOGIC_BUILD)/reset.log
	grep -v '\$$finish' $(LOGIC_BUILD)/reset.log
	grep -q '^reset_unknowns = [0-9]' $(LOGIC_BUILD)/reset.log

# Stock flow and sign-off timing; prints violations, setup_slack_ns and hold_slack_ns
logic-flow:
	flow/run_flow.sh

logic-clean:
	rm -rf $(LOGIC_BUILD)
