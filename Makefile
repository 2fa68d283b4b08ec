SIGNOFF_CONFIG := signoff/sucal.toml
CORNER ?= tt

.PHONY: all measure channel tables test lane chan signoff pending clean

all: measure channel

measure:
	$(MAKE) -C measure

channel:
	$(MAKE) -C channel

tables:
	tables/make_tables.sh

# Measurement tests and the channel pulse check
test: all
	$(MAKE) -C measure test
	$(MAKE) -C channel check

# The long-channel lane at one corner, with its figures
lane: all
	signoff sim $(SIGNOFF_CONFIG) lane_long --corner $(CORNER)

chan: all
	signoff sim $(SIGNOFF_CONFIG) chan --corner tt

signoff: all
	signoff run $(SIGNOFF_CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C measure clean
	$(MAKE) -C channel clean
