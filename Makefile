# magtrack: build the cells from source and sign them off.
#   make        builds every dense cell and runs signoff on mt_dense
#   make test   runs the tests
PYTHON ?= python3
DENSE_CELLS := inv_2 conb_1 tap_1
DENSE_GDS := $(patsubst %,build/gds/mt_dense__%.gds,$(DENSE_CELLS))
DENSE_LEF := $(patsubst %,lef/mt_dense__%.lef,$(DENSE_CELLS))
SOURCES := $(wildcard magtrack/*.py magtrack/draw/*.py magtrack/views/*.py circuits/*.cdl) rules/sky130.toml

.PHONY: all test dense-cells dense-views signoff-dense tools clean

all: signoff-dense

tools:
	$(PYTHON) -m magtrack.tools signoff magic netgen ngspice

# GDS, LEF and prefixed CDL of every dense cell, into build/
build/dense.stamp: $(SOURCES)
	$(PYTHON) -m magtrack.build mt_dense --out build
	touch $@

dense-cells: build/dense.stamp

# the committed LEF views, copied from the build (signoff's rebuilt check compares them)
dense-views: build/dense.stamp
	mkdir -p lef
	cp $(patsubst lef/%,build/lef/%,$(DENSE_LEF)) lef/

signoff-dense: tools build/dense.stamp
	signoff run signoff/mt_dense.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
