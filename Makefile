SIGNOFF_CONFIG := signoff/sucal.toml
CORNER ?= tt

.PHONY: all measure channel model tables logic test test-measure test-channel test-model lane chan signoff pending fifo-phase crossed clean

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

# Measurement tests, the channel pulse check, the model's tests and the logic's tests. Each group is
# its own target, so make -j runs them side by side.
test: test-measure test-channel test-model logic

test-measure test-channel test-model: all

test-measure:
	$(MAKE) -C measure test

test-channel:
	$(MAKE) -C channel check

test-model:
	$(MAKE) -C model test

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
