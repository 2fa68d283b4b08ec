BUILD ?= ../build/channel
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
PYTHON ?= python3
CASES = ../tests/cases

.PHONY: all netlist check clean

all: $(BUILD)/pulse_check

$(BUILD)/pulse_check: pulse_check.cpp
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $<

netlist:
	$(PYTHON) make_channel.py --out channel.sp

check: $(BUILD)/pulse_check
	$(PYTHON) make_channel.py --out $(BUILD)/channel.sp
	$(PYTHON) make_channel.py --lossless dielectric --out $(BUILD)/channel_lossless_dielectric.sp
	$(BUILD)/pulse_check --netlist channel.sp --work $(BUILD)/check \
	    --regenerated $(BUILD)/channel.sp \
	    --lossless-dielectric $(BUILD)/channel_lossless_dielectric.sp \
	    --refuse $(CASES)/channel_garbled.txt --refuse $(CASES)/channel_short_row.txt

clean:
	rm -rf $(BUILD)
