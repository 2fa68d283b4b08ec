SIGNOFF_CONFIG := signoff/sucal.toml
CORNER ?= tt

.PHONY: all measure channel model tables logic test test-measure test-channel test-model test-ports lane chan signoff pending fifo-phase crossed clean

all: measure channel model

measure:
	$(MAKE) -C measure

channel:
	$(MAKE) -C channel

model: measure
	$(MAKE) -C model

tables:
	tables/make_tables.sh

# Lint, reset test and simulation tests of the logic
logic:
	$(MAKE) -C rtl lint reset test

# Measurement tests, the channel pulse check, the model's tests, the logic's tests and the slice's
# ports. Each group is its own target, so make -j runs them side by side.
test: test-measure test-channel test-model logic test-ports

test-measure test-channel test-model: all

test-measure:
	$(MAKE) -C measure test

test-channel:
	$(MAKE) -C channel check

test-model:
	$(MAKE) -C model test

# Every slice input must come from the logic or the bench's short list. The check must also fail
# on a copy of the slice with an input that nothing drives, and on a missing netlist.
test-ports:
	python3 tests/slice_ports.py netlists/slice.sp rtl/sucal_top.sv
	rm -rf build/ports && mkdir -p build/ports/netlists && cp netlists/slice.sp build/ports/netlists/
	patch -s -d build/ports -p1 < tests/faults/slice_undriven_input.patch
	! python3 tests/slice_ports.py build/ports/netlists/slice.sp rtl/sucal_top.sv > build/ports/planted.txt
	grep -q "^dqs_emphasis is neither" build/ports/planted.txt
	! python3 tests/slice_ports.py build/ports/missing.sp rtl/sucal_top.sv 2> /dev/null
	rm -rf build/ports

# The long-channel lane at one corner, with its figures
lane: all
	signoff sim $(SIGNOFF_CONFIG) lane_long --corner $(CORNER)

chan: all
	signoff sim $(SIGNOFF_CONFIG) chan --corner tt

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# Read FIFO over one ck4 cycle of DQS phase at the slow corner, outside CI (about 140 CPU minutes)
fifo-phase:
	bash benches/fifo_phase.sh build/fifo_phase

# Block decks at the crossed corners, outside CI (about 120 CPU minutes)
crossed:
	bash benches/crossed.sh build/crossed

pending:
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C measure clean
	$(MAKE) -C channel clean
	$(MAKE) -C rtl clean
	$(MAKE) -C model clean
