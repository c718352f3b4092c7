# magtrack: build the cells from source and sign them off.
#   make        builds every dense cell and runs signoff on mt_dense
#   make test   runs the tests
PYTHON ?= python3
DENSE_CELLS := inv_2 clkbuf_8 conb_1 tap_1 fa_gdi_1 fill_1 fill_2
DENSE_GDS := $(patsubst %,build/gds/mt_dense__%.gds,$(DENSE_CELLS))
DENSE_LEF := $(patsubst %,lef/mt_dense__%.lef,$(DENSE_CELLS))
DENSE_V := $(patsubst %,verilog/mt_dense__%.v,$(DENSE_CELLS))
DENSE_MAG := $(patsubst %,mag/mt_dense__%.mag,$(DENSE_CELLS))
SOURCES := $(wildcard magtrack/*.py magtrack/draw/*.py magtrack/views/*.py circuits/*.cdl) rules/sky130.toml

.PHONY: all test dense-cells dense-views dense-reports signoff-dense tools clean thresholds fa-study \
	12t-cells 12t-views 12t-reports signoff-12t

all: signoff-dense signoff-12t

# check the kit and the programs before anything is built
tools:
	$(PYTHON) -m magtrack.tools --kit signoff magic netgen ngspice klayout openroad sta iverilog vvp

# GDS, LEF and prefixed CDL of every dense cell, into build/
build/dense.stamp: $(SOURCES) | tools
	$(PYTHON) -m magtrack.build mt_dense --out build
	$(PYTHON) -m magtrack.mag mt_dense --out build/mag
	touch $@

dense-cells: build/dense.stamp

# Liberty at each corner and Verilog with path delays, from ngspice runs on the netlists of signoff extract
# (magtrack architecture, section 8); fa_gdi_1's pass-input report comes from the same runs
CHARACTERISED := inv_2 clkbuf_8 conb_1 tap_1 fill_1 fill_2 fa_gdi_1
CHARACTERISE_SOURCES := $(wildcard magtrack/characterise/*.py) magtrack/spice.py magtrack/views/verilog.py

build/lib/mt_dense.stamp: build/dense.stamp $(CHARACTERISE_SOURCES) signoff/mt_dense.limits.toml signoff/mt_dense.toml | tools
	$(PYTHON) -m magtrack.characterise mt_dense --cells $(CHARACTERISED) --out build
	touch $@

# the committed LEF, Liberty, Verilog and Magic views, copied from the build (signoff's rebuilt check compares them)
dense-views: build/lib/mt_dense.stamp
	mkdir -p lef lib verilog mag
	cp build/lib/mt_dense__*.lib lib/
	cp $(patsubst lef/%,build/lef/%,$(DENSE_LEF)) lef/
	cp $(patsubst verilog/%,build/verilog/%,$(DENSE_V)) verilog/
	cp $(patsubst mag/%,build/mag/%,$(DENSE_MAG)) mag/

# area beside the kit's hd cells; the committed copy in reports/ is held to this one by signoff's rebuilt check
build/reports/area_dense.md: $(SOURCES) | tools
	$(PYTHON) -m magtrack.report_area mt_dense --out $@

# contact sites that can hold a pair after retargeting; held to reports/ the same way
build/reports/contacts_dense.md: $(SOURCES) | tools
	$(PYTHON) -m magtrack.report_contacts mt_dense --out $@

# free track crossings of each signal pin; held to reports/ the same way, and a pin without one stops the build
build/reports/pins_dense.md: build/dense.stamp magtrack/pins.py magtrack/crossings.py | tools
	$(PYTHON) -m magtrack.pins mt_dense --out $@

dense-reports: build/reports/area_dense.md build/reports/contacts_dense.md build/reports/pins_dense.md \
		build/reports/pin_access_dense.md build/lib/mt_dense.stamp
	mkdir -p reports
	cp build/reports/area_dense.md build/reports/contacts_dense.md build/reports/pins_dense.md \
		build/reports/pin_access_dense.md build/reports/fa_gdi_1_dense.md reports/

signoff-dense: tools build/dense.stamp build/lib/mt_dense.stamp build/block/mt_dense/6_final.gds build/reports/area_dense.md build/reports/contacts_dense.md \
		build/reports/pins_dense.md build/reports/pin_access_dense.md
	signoff run signoff/mt_dense.toml

# the retargeter: mt_12t cells from mt_dense's GDS alone, with their LEF, Verilog and CDL, into build/
RETARGET_SOURCES := $(wildcard magtrack/retarget/*.py magtrack/views/*.py) magtrack/extract.py magtrack/crossings.py rules/sky130.toml
TWELVE_LEF := $(patsubst %,lef/mt_12t__%.lef,$(DENSE_CELLS))
TWELVE_V := $(patsubst %,verilog/mt_12t__%.v,$(DENSE_CELLS))

build/12t.stamp: build/dense.stamp $(RETARGET_SOURCES)
	$(PYTHON) -m magtrack.retarget mt_dense mt_12t $(DENSE_CELLS)
	touch $@

12t-cells: build/12t.stamp

build/lib/mt_12t.stamp: build/12t.stamp $(CHARACTERISE_SOURCES) signoff/mt_12t.limits.toml signoff/mt_12t.toml | tools
	$(PYTHON) -m magtrack.characterise mt_12t --cells $(CHARACTERISED) --out build
	touch $@

# the committed mt_12t views, copied from the build (signoff's rebuilt check compares them)
12t-views: build/lib/mt_12t.stamp
	mkdir -p lef lib verilog
	cp build/lib/mt_12t__*.lib lib/
	cp $(patsubst lef/%,build/lef/%,$(TWELVE_LEF)) lef/
	cp $(patsubst verilog/%,build/verilog/%,$(TWELVE_V)) verilog/

# mt_12t's area from the retargeter's GDS, beside the dense source and the kit; held to reports/ the same way
build/reports/area_12t.md: build/12t.stamp magtrack/report_area.py | tools
	$(PYTHON) -m magtrack.report_area mt_12t --out $@

# contact pairs and edges at relaxed, judged from mt_12t's GDS alone by the yield gate; held to reports/ the same way
build/reports/yield_12t.md: build/12t.stamp magtrack/yieldreport.py | tools
	$(PYTHON) -m magtrack.yieldreport --out $@

# free track crossings of each signal pin of mt_12t; held to reports/ the same way
build/reports/pins_12t.md: build/12t.stamp magtrack/pins.py magtrack/crossings.py | tools
	$(PYTHON) -m magtrack.pins mt_12t --out $@

# inv_2 and clkbuf_8 of both libraries beside the kit's hd cells from its own Liberty, at each corner, read
# from build/lib; held to reports/ the same way
build/reports/timing_vs_kit.md: build/lib/mt_dense.stamp build/lib/mt_12t.stamp magtrack/report_timing.py \
		magtrack/liberty_read.py | tools
	$(PYTHON) -m magtrack.report_timing --out $@

12t-reports: build/reports/area_12t.md build/reports/yield_12t.md build/reports/pins_12t.md \
		build/reports/pin_access_12t.md build/reports/timing_vs_kit.md build/lib/mt_12t.stamp
	mkdir -p reports
	cp build/reports/area_12t.md build/reports/yield_12t.md build/reports/pins_12t.md \
		build/reports/pin_access_12t.md build/reports/timing_vs_kit.md build/reports/fa_gdi_1_12t.md reports/

signoff-12t: tools build/12t.stamp build/lib/mt_12t.stamp build/block/mt_12t/6_final.gds build/reports/area_12t.md build/reports/yield_12t.md build/reports/pins_12t.md \
		build/reports/pin_access_12t.md build/reports/timing_vs_kit.md
	signoff run signoff/mt_12t.toml

# ---- the routed adder16 on each library's site (block/; magtrack architecture, section 10)
# m is the chain study's to choose; until it lands the block uses m = 2 (signoff/pending).
ADDER_M := 2
BLOCK_THREADS := 2
KIT_TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
KIT_TRACKS := $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/tracks.info
BLOCK_FLOW := block/flow.tcl block/taps.tcl

# The kit's latch-up distance is 15 um from any diffusion to a tap of its well (magtrack architecture,
# section 4); tapcell -distance 14 leaves every cell within 13.8 um in both blocks (flow.log, "tap distance").
# block(LIB, SITE, SITE_LEFS, CELLS_STAMP)
define block
build/block/$(1)/adder16.v: block/adder16.py
	mkdir -p build/block/$(1)
	$$(PYTHON) block/adder16.py $(1) --m $$(ADDER_M) --out $$@

# place and route to build/block/$(1)/5_route.odb; only the "flow:" lines are printed, the rest is in flow.log
build/block/$(1)/5_route.odb: build/block/$(1)/adder16.v $$(BLOCK_FLOW) $(3) $$(patsubst %,lef/$(1)__%.lef,$$(DENSE_CELLS)) | tools
	rm -f $$@
	MT_LIBRARY=$(1) MT_SITE=$(2) MT_RUN=build/block/$(1) MT_NETLIST=build/block/$(1)/adder16.v \
	MT_TECH_LEF=$$(KIT_TECH_LEF) MT_CELL_LEFS="$(3) $$(patsubst %,lef/$(1)__%.lef,$$(DENSE_CELLS))" \
	MT_TRACKS=$$(KIT_TRACKS) MT_UTILISATION=0.5 MT_TAP_DISTANCE=14 MT_LATCH_UP=15 MT_SEED=1 \
	openroad -exit -no_init -threads $$(BLOCK_THREADS) block/flow.tcl > build/block/$(1)/flow.log 2>&1; \
	status=$$$$?; grep '^flow:' build/block/$(1)/flow.log; test $$$$status -eq 0 -a -f $$@ || { rm -f $$@; exit 1; }

# the final DEF and the GDS with the cells as now drawn
build/block/$(1)/6_final.gds: build/block/$(1)/5_route.odb block/stream.py $(4)
	$$(PYTHON) block/stream.py $(1) --run build/block/$(1)
endef

$(eval $(call block,mt_dense,unithd,,build/dense.stamp))
$(eval $(call block,mt_12t,mt12t,lef/mt12t_site.lef,build/12t.stamp))

.PHONY: blocks adder16-sim
blocks: build/block/mt_dense/6_final.gds build/block/mt_12t/6_final.gds

# the netlists against a + b + cin in Icarus, with the cells' Verilog models
adder16-sim: build/block/mt_dense/adder16.v build/block/mt_12t/adder16.v
	for lib in mt_dense mt_12t; do \
	  iverilog -g2012 -o build/block/$$lib/adder16_tb.vvp block/adder16_tb.v build/block/$$lib/adder16.v \
	    verilog/$${lib}__*.v && vvp -n build/block/$$lib/adder16_tb.vvp | grep '^adder16_tb:' || exit 1; \
	done

# receivers' thresholds, INV_1 and INV_2 at each corner
build/study/thresholds.json: circuits/inv_1.cdl circuits/inv_2.cdl magtrack/study/thresholds.py magtrack/spice.py | tools
	$(PYTHON) -m magtrack.study.thresholds --out build/study/thresholds

thresholds: build/study/thresholds.json

# FA_GDI_1 topology study: about 25 minutes on 8 cores, so CI does not run it; the report names its commit
fa-study: build/study/thresholds.json
	$(PYTHON) -m magtrack.study.fa_topology --report reports/fa_topology.md --commit $$(git rev-parse --short HEAD)

# access points of every signal pin by OpenROAD's pin access, both libraries; both reports are written before
# the target fails on either
# OpenROAD's pin access on the committed LEFs: each signal pin needs 2 access points in N, FS, FN and S
PIN_ACCESS := magtrack/pin_access.py magtrack/pin_access.tcl
build/reports/pin_access_dense.md: $(DENSE_LEF) $(PIN_ACCESS) | tools
	$(PYTHON) -m magtrack.pin_access mt_dense --out $@

build/reports/pin_access_12t.md: $(TWELVE_LEF) lef/mt12t_site.lef $(PIN_ACCESS) | tools
	$(PYTHON) -m magtrack.pin_access mt_12t --out $@

.PHONY: pin-access
pin-access: build/reports/pin_access_dense.md build/reports/pin_access_12t.md

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
