RTL = sucal_prbs.sv sucal_serializer.sv sucal_calibration.sv sucal_centring.sv \
      sucal_sequencer.sv sucal_registers.sv sucal_top.sv
TESTS ?= ../tests/logic
BUILD ?= build
DQ_COUNT ?= 8

IVERILOG = iverilog -g2012
# Icarus prints a "sorry" for each part select in an always_comb block and still makes the
# block sensitive to the whole vector, which is correct, so that one message is dropped.
ICARUS_NOTE = constant selects in always_

# $(call icarus,OUTPUT,SOURCES,OPTIONS)
define icarus
	@mkdir -p $(BUILD)
	@$(IVERILOG) $(3) -o $(1) $(2) 2> $(1).messages; status=$$?; \
	grep -v "$(ICARUS_NOTE)" $(1).messages >&2; exit $$status
endef

# $(call simulate,VVP,FIGURE) runs a simulation and fails unless it exits cleanly and prints FIGURE
define simulate
	@vvp -n $(1) > $(1).log; status=$$?; cat $(1).log; \
	test $$status -eq 0 && grep -q "^$(2)" $(1).log
endef

.PHONY: all lint reset synth test test-calibration test-prbs test-sequencer test-top1 test-top8 clean

all: lint reset test

lint:
	verilator --lint-only -Wall -GDQ_COUNT=1 -GFIFO_LATENCY=0 --top-module sucal_top $(RTL)
	verilator --lint-only -Wall -GDQ_COUNT=8 -GFIFO_LATENCY=1 --top-module sucal_top $(RTL)

reset:
	$(call icarus,$(BUILD)/reset.vvp,$(TESTS)/reset_tb.sv $(RTL),-s reset_tb)
	$(call simulate,$(BUILD)/reset.vvp,reset_unknown_outputs = 0)

synth:
	@mkdir -p $(BUILD)
	yosys -l $(BUILD)/synth.log -p "read_slang -G DQ_COUNT=$(DQ_COUNT) --top sucal_top $(RTL); \
	    synth -top sucal_top; check -assert; stat" > /dev/null
	@grep -E "^ +[0-9]+ +cells$$" $(BUILD)/synth.log | tail -1 | sed 's/^ */sucal_top DQ_COUNT=$(DQ_COUNT): /'

# Each testbench is its own target, so make -j runs them side by side
test: test-calibration test-prbs test-sequencer test-top1 test-top8

test-calibration:
	$(call icarus,$(BUILD)/calibration.vvp,$(TESTS)/calibration_tb.sv sucal_calibration.sv)
	$(call simulate,$(BUILD)/calibration.vvp,calibration_failures = 0)

test-prbs:
	$(call icarus,$(BUILD)/prbs.vvp,$(TESTS)/prbs_tb.sv sucal_prbs.sv)
	$(call simulate,$(BUILD)/prbs.vvp,prbs_failures = 0)

test-sequencer:
	$(call icarus,$(BUILD)/sequencer.vvp,$(TESTS)/sequencer_tb.sv sucal_sequencer.sv)
	$(call simulate,$(BUILD)/sequencer.vvp,sequencer_failures = 0)

test-top1:
	$(call icarus,$(BUILD)/top1.vvp,$(TESTS)/top_tb.sv $(RTL),-P top_tb.DQ_COUNT=1 -P top_tb.FIFO_LATENCY=0)
	$(call simulate,$(BUILD)/top1.vvp,top_failures = 0)

test-top8:
	$(call icarus,$(BUILD)/top8.vvp,$(TESTS)/top_tb.sv $(RTL),-P top_tb.DQ_COUNT=8 -P top_tb.FIFO_LATENCY=1)
	$(call simulate,$(BUILD)/top8.vvp,top_failures = 0)

clean:
	rm -rf $(BUILD)
