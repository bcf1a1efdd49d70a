# Column build, tests and benches
PYTHON ?= /usr/bin/python3
CONFIG := signoff/column.toml
CORNER ?= tt
COLUMN_START_NS ?= 2500

include rtl/rtl.mk

.PHONY: all build vectors layout test pytest bench-% signoff ci clean

all: build

build: vectors rtl-build layout

vectors: build/column/column_vectors.hex build/accum/accum_vectors.hex build/offset/offset_vectors.hex

build/column/column_vectors.hex: tests/cases/column_vectors.csv tools/make_vectors.py Makefile
	$(PYTHON) tools/make_vectors.py $< --hex $@ --pixels build/column/pixels.inc --start-ns $(COLUMN_START_NS)

build/accum/accum_vectors.hex: tests/cases/accum_vectors.csv tools/make_vectors.py Makefile
	$(PYTHON) tools/make_vectors.py $< --hex $@ --pixels build/accum/pixels.inc --start-ns $(COLUMN_START_NS)

build/offset/offset_vectors.hex: tests/cases/offset_vectors.csv tools/make_vectors.py Makefile
	$(PYTHON) tools/make_vectors.py $< --hex $@ --pixels build/offset/pixels.inc --start-ns $(COLUMN_START_NS)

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

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
