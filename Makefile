# Column build, tests and benches
PYTHON ?= /usr/bin/python3
CONFIG := signoff/column.toml
CORNER ?= tt
COLUMN_START_NS ?= 2500

include rtl/rtl.mk

.PHONY: all build vectors layout test pytest bench-% mismatch-column column-heights controller-flow signoff ci clean

all: build

build: vectors rtl-build layout

VECTOR_SETS := column column_full column_random column_heights accum offset

vectors: $(foreach set,$(VECTOR_SETS),build/$(set)/column_vectors.hex)

build/%/column_vectors.hex: tests/cases/%_vectors.csv tools/make_vectors.py Makefile
	$(PYTHON) tools/make_vectors.py $< --hex $@ --pixels build/$*/pixels.inc --start-ns $(COLUMN_START_NS)

# Drawn cells; sizes are read from the schematics, so a size change is a rerun
LAYOUT_CELLS := col_preamp col_comp col_amp col_adder
LAYOUT_GDS := $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))

layout: $(LAYOUT_GDS)

build/gds/%.gds: tools/layout.py circuits/preamp.sp circuits/comparator.sp circuits/amplifier.sp circuits/adder.sp
	$(PYTHON) tools/layout.py --out build/gds $*

test: pytest rtl-smoke

pytest:
	$(PYTHON) -m pytest -q tests

bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The random signed sums over 8 mismatch samples at tt, about 110 CPU-minutes; outside CI.
mismatch-column: build
	signoff sim $(CONFIG) column_random --corner tt --samples 8

# Sums at H = 1, 2 and 8 on transistors at the three corners, about 50 CPU-minutes a corner; outside CI.
column-heights: build
	signoff sim benches/heights.toml column_heights --corner tt,ss_cold,ff_hot

# The controller routed on sky130hd, into build/flow
controller-flow:
	tools/controller_flow.sh

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
