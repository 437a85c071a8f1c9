# Nuncal: build the logic for cosimulation and the array layout, run the tests and the sign-off
SIGNOFF ?= signoff
CONFIG := signoff/nuncal.toml
RELOAD_CONFIG := signoff/reload.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
BENCH ?= function
RTL := $(filter-out rtl/nuncal_logic_cosim.sv,$(wildcard rtl/*.sv))

.PHONY: all rtl layout test unit-tests logic-tests signoff main sim reload-seed decks plots clean

all: rtl layout

rtl: build/rtl/nuncal_logic_cosim.vvp build/rtl/model_top.vvp

build/rtl/nuncal_logic_cosim.vvp: rtl/nuncal_logic_cosim.sv benches/trim_trace.svh $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -I benches -o $@ rtl/nuncal_logic_cosim.sv $(RTL)

build/rtl/model_top.vvp: benches/model_top.sv benches/trim_trace.svh model/nuncal_model.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -I benches -o $@ benches/model_top.sv model/nuncal_model.sv $(RTL)

# the array and switch row layouts from their klayout.db scripts
layout: build/layout/array.gds build/layout/switch_row.gds

build/layout/array.gds: layout/array.py
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/array.py > build/layout/array.log

build/layout/switch_row.gds: layout/switch_row.py
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/switch_row.py > build/layout/switch_row.log

# the switch row's picture for the documents
doc/switch_row_layout.png: build/layout/switch_row.gds layout/plot.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ LAYOUT_SIZE=1600x280 KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# regenerates the plain decks from their generators
decks:
	python3 benches/make_decks.py
	python3 benches/make_units.py

unit-tests:
	python3 -m pytest -q tests

logic-tests:
	bash tests/logic/run.sh

# the project's own tests, then the whole sign-off
test: all unit-tests logic-tests signoff

# every configuration in signoff/, each whole, and all run even when one fails. The reload
# configuration is the converter's longest run, so it starts first, on one core, beside the
# others, which run one after another; its report follows theirs.
signoff: all
	mkdir -p build
	$(SIGNOFF) run $(RELOAD_CONFIG) -j 1 > build/reload_signoff.log 2>&1 & reload=$$!; \
	status=0; for config in $(filter-out %.limits.toml $(RELOAD_CONFIG),$(CONFIGS)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	wait $$reload || status=1; \
	cat build/reload_signoff.log; exit $$status

# the whole converter at typical: a trim, then the tone
main: all
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# crossed corners, outside CI: every bench of the crossed configuration at each of its corners,
# the three locked corners included for reference
CROSSED := benches/crossed/crossed.toml
CROSSED_BENCHES := units function settling comparator_offset comparator_noise comparator_headroom caldac_bits

.PHONY: crossed
crossed: all
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --samples 0 -j 2

# the function bench with IREF 10% low and 10% high, at the locked corners and with VDDA low
# against VDDD high, where the outputs have the least headroom; outside CI
.PHONY: iref
iref: all
	python3 benches/make_decks.py --iref build/iref
	$(SIGNOFF) sim $(CROSSED) function_iref_low function_iref_high --corner tt,slow,fast,vdda_low --samples 0 -j 4 --out build/signoff/iref

# The slow-corner tone on transistors beside the model on the same 128-sample record, without
# mismatch and at the sign-off's first two seeds; outside CI, its results are recorded in the
# design notes (Slow-corner tone). Three transistor runs of about 22 CPU minutes each.
TONE_SLOW := benches/tone_slow/tone_slow.toml
.PHONY: tone-slow
tone-slow: all
	$(SIGNOFF) run $(TONE_SLOW) -j 6

# one bench at one corner while designing
sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the reload bench on mismatch draws SEED * 10000 + 1 and + 2. signoff takes no single sample
# (--samples is 0 or at least 2) and keeps the rows' nominal run beside them, so this is three
# runs of about 40 CPU minutes, two at a time.
SEED ?= 0
reload-seed: all
	$(SIGNOFF) sim $(RELOAD_CONFIG) reload --corner tt --samples 2 --seed $(SEED) -j 2 --out build/signoff/reload_seed

# the datasheet's plots from the run folders of a sign-off run (needs matplotlib)
RUN ?= build/signoff/nuncal/spec
plots:
	python3 doc/plots.py $(RUN)

clean:
	rm -rf build
