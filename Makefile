# Nuncal: build the logic for cosimulation, run the tests and the sign-off
SIGNOFF ?= signoff
CONFIG := signoff/nuncal.toml
CORNER ?= tt
BENCH ?= function
RTL := $(filter-out rtl/nuncal_logic_cosim.sv,$(wildcard rtl/*.sv))

.PHONY: all rtl test unit-tests logic-tests signoff main sim decks clean

all: rtl

rtl: build/rtl/nuncal_logic_cosim.vvp

build/rtl/nuncal_logic_cosim.vvp: rtl/nuncal_logic_cosim.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/nuncal_logic_cosim.sv $(RTL)

# regenerates the plain decks from their generator
decks:
	python3 benches/make_decks.py

unit-tests:
	python3 -m pytest -q tests

logic-tests:
	bash tests/logic/run.sh

# the project's own tests, then the whole sign-off
test: rtl unit-tests logic-tests signoff

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# the whole converter at typical: a trim, then the tone
main: rtl
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# crossed corners, outside CI: every bench of the crossed configuration at each of its corners,
# the three locked corners included for reference
CROSSED := benches/crossed/crossed.toml
CROSSED_BENCHES := units function settling comparator_offset comparator_noise comparator_headroom caldac_bits

.PHONY: crossed
crossed: rtl
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --samples 0 -j 2

# one bench at one corner while designing
sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
