# laneslice: one target a step. `make` sets up and builds the library, `make check` runs the tests and signoff.

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON := .venv/bin/python
TABLE := /usr/bin/python3 -m laneslice.table
CELLS := $(shell $(TABLE) cells)
ifeq ($(strip $(CELLS)),)
$(error the cell table laneslice/cells.toml gives no cell)
endif
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout:$(CURDIR)/klayout
export TMPDIR ?= /tmp
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

GDS := $(CELLS:%=build/gds/%.gds)
PLANS := $(CELLS:%=build/plan/%.json)
CDL := $(CELLS:%=build/views/cells/%.cdl)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/laneslice_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := tt ss
LIB := $(CORNERS:%=build/views/lib/laneslice_%.lib)
VERILOG := $(CELLS:%=build/views/verilog/%.v)

.PHONY: all setup rules template plan config cdl gds lef extract char verilog library views cases coverage activity platform block block-gds picture proof datasheets test signoff check clean
.DELETE_ON_ERROR:
.SECONDARY:

all: library

# Python environment from the system Python that klayout -zz embeds
setup: .venv/done
.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rules: build/rules.json
build/rules.json: laneslice/rules.py .venv/done
	$(PYTHON) -m laneslice.rules $@ build/report/rules.txt

template: build/template.json
build/template.json: laneslice/template.py laneslice/template.toml build/rules.json
	$(PYTHON) -m laneslice.template build/rules.json $@

# gate order, sizing and folding of each cell, which the CDL and the layout follow
plan: $(PLANS)
build/plan/%.json: laneslice/plan.py laneslice/table.py laneslice/networks.py laneslice/euler.py laneslice/logic.py laneslice/netlist.py laneslice/cells.toml $(wildcard laneslice/netlists/*.cdl) build/template.json
	$(PYTHON) -m laneslice.plan build/template.json build/plan $*

cdl: $(CDL)
build/views/cells/%.cdl: build/plan/%.json laneslice/cdl.py
	$(PYTHON) -m laneslice.cdl build/views/cells $<

gds: $(GDS)
build/gds/%.gds: build/plan/%.json klayout/assemble.py klayout/python/laneslice_pcells/*.py laneslice/table.py laneslice/cells.toml build/template.json
	klayout -zz -rd cells=$* -rd out=build/gds -r klayout/assemble.py

lef: $(LEF)
# The bodies of a logic cell or FILL (NWell and substrate) are on no LEF layer, so their pins are added without geometry.
build/views/lef/%.lef: build/gds/%.gds magic/lef.tcl laneslice/lefbody.py laneslice/table.py laneslice/cells.toml
	@mkdir -p build/views/lef build/lef
	rm -f $@ build/lef/$*.lef
	CELL=$* GDS=$< OUT=build/lef/$*.lef CLASS="$$($(TABLE) class $*)" PINS="$$($(TABLE) pins $*)" $(MAGIC) magic/lef.tcl > build/lef/$*.log 2>&1 || { cat build/lef/$*.log; exit 1; }
	@test -s build/lef/$*.lef || { grep "lef:" build/lef/$*.log; echo "lef: Magic wrote no LEF for $*"; exit 1; }
	bodies="$$($(TABLE) bodies $*)"; if [ -n "$$bodies" ]; then $(PYTHON) -m laneslice.lefbody build/lef/$*.lef build/lef/$*.body.lef $* $$bodies; \
	else cp build/lef/$*.lef build/lef/$*.body.lef; fi
	{ echo "# $*: written by make lef (magic/lef.tcl, then laneslice.lefbody for the body pins) from build/gds/$*.gds"; cat build/lef/$*.body.lef; } > $@

build/views/lef/laneslice_site.lef: laneslice/site.py build/template.json
	$(PYTHON) -m laneslice.site build/template.json $@

# signoff's configuration as the cell table now stands, which extraction and characterisation read. make views
# writes it to the committed signoff/laneslice.toml, and a test compares the two. The generator leaves an
# unchanged file untouched, so a planner edit alone extracts nothing again.
CONFIG := build/config/laneslice.toml
config: $(CONFIG)
$(CONFIG): signoff/laneslice.in.toml laneslice/signoff_config.py laneslice/plan.py laneslice/table.py laneslice/cells.toml .venv/done
	$(PYTHON) -m laneslice.signoff_config signoff/laneslice.in.toml $@

# A cell new to the table has no committed CDL, which signoff extract matches the layout against, so its built CDL
# is copied in once. A committed CDL is never rewritten here; make views refreshes it.
cells/%.cdl: | build/views/cells/%.cdl
	cp $| $@

# the netlist that the characteriser and signoff both simulate
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# Liberty at every corner, one ngspice session each, side by side
char: $(LIB)
$(LIB) &: .venv/done $(EXTRACTED) $(GDS) laneslice/char/*.py laneslice/table.py laneslice/cells.toml $(CONFIG) signoff/laneslice.limits.toml build/template.json
	rm -f $(LIB)
	$(PYTHON) -m laneslice.char --config $(CONFIG) --gds build/gds --run build/char --out build/views/lib $(CELLS)
	@for lib in $(LIB); do test -s $$lib || { echo "char: the characteriser wrote no $$lib"; exit 1; }; done

verilog: $(VERILOG)
$(VERILOG) &: build/views/lib/laneslice_tt.lib laneslice/char/verilog.py laneslice/char/liberty.py
	$(PYTHON) -m laneslice.char.verilog $< build/views/verilog $(CELLS)

library: cdl gds lef char verilog

# committed copies of the built views, which signoff's rebuilt check compares with build/views, signoff's
# configuration and the kit comparison bench, which follow the table. The CDL goes first, because signoff extract
# matches the layout against the committed schematic.
views: cdl $(CONFIG)
	cp build/views/cells/*.cdl cells/
	cp $(CONFIG) signoff/laneslice.toml
	$(PYTHON) -m laneslice.kitbench benches/kit_compare.sp
	$(MAKE) library
	mkdir -p lib verilog
	cp build/views/lef/*.lef lef/
	cp build/views/lib/*.lib lib/
	cp build/views/verilog/*.v verilog/

# The ORFS platform, assembled from our flow/platform files, the kit's technology files of its ihp-sg13g2
# platform, and our built LEF and GDS and committed Liberty. No kit cell goes into it.
FLOW_HOME ?= /opt/orfs/flow
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM := build/platform/laneslice
platform: $(PLATFORM)/done
$(PLATFORM)/done: flow/platform/* $(LEF) lib/*.lib $(GDS) build/template.json
	rm -rf $(PLATFORM) && mkdir -p $(PLATFORM)/lef $(PLATFORM)/lib $(PLATFORM)/gds
	cp flow/platform/* $(PLATFORM)/
	cp $(KIT_PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM)/lef/
	cp $(KIT_PLATFORM)/sg13g2.lyp $(KIT_PLATFORM)/sg13g2.map $(KIT_PLATFORM)/setRC.tcl $(KIT_PLATFORM)/rcx_patterns.rules $(PLATFORM)/
	# KLayout reads the layer map beside the DEF that it streams, in the flow's results folder
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>../../../../../platform/laneslice/sg13g2.map</map-file>|' $(KIT_PLATFORM)/sg13g2.lyt > $(PLATFORM)/sg13g2.lyt
	cp build/views/lef/laneslice_site.lef $(PLATFORM)/lef/laneslice.lef
	cp $(CELLS:%=build/views/lef/%.lef) $(PLATFORM)/lef/
	cp lib/*.lib $(PLATFORM)/lib/
	cp $(GDS) $(PLATFORM)/gds/
	$(PYTHON) -m laneslice.template --tcl build/template.json $(PLATFORM)/template.tcl
	touch $@

# the comparator block through OpenROAD-flow-scripts, in build/block
ORFS := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/comparator/config.mk WORK_HOME=build/block FLOW_HOME=$(FLOW_HOME) \
	ADDITIONAL_LEFS="$(CELLS:%=$(PLATFORM)/lef/%.lef)" NUM_CORES=2
BLOCK := build/block/results/laneslice/comparator/base
block: $(BLOCK)/6_final.odb
$(BLOCK)/6_final.odb: $(PLATFORM)/done flow/comparator/*
	rm -rf build/block
	start=$$(date +%s); $(ORFS) && echo "block: the flow took $$(( $$(date +%s) - start )) s"

# the block's GDS streamed again with the cells' GDS as now built, and never routed again
block-gds:
	cp $(GDS) $(PLATFORM)/gds/
	rm -f $(BLOCK)/6_1_merged.gds $(BLOCK)/6_final.gds
	$(ORFS) $(BLOCK)/6_final.gds

# a picture of the routed block for the design note
picture: $(BLOCK)/6_final.odb
	klayout -zz -rd gds=$(BLOCK)/6_final.gds -rd out=doc/comparator.png -r klayout/picture.py

# test cells of the gate assembly (tests/cases/cells_cases.toml), judged by signoff/cases.toml
CASE_TABLE := tests/cases/cells_cases.toml
CASES := BREAK1 FOLD2 FOLD1 ACT_NAND4_OUT ACT_NAND4_RAIL ACT_NAND2 TECH_OFFSET TECH_CROSSING TECH_BRIDGE TECH_PARTIAL NOR3_CNTF NOR4_CNTF NAND3_GRID SHARED_AND2 FOLD4
cases: $(CASES:%=build/cases/gds/%.gds) $(CASES:%=build/cases/cells/%.cdl) $(CASES:%=build/cases/lef/%.lef)
build/cases/plan/%.json: $(CASE_TABLE) laneslice/plan.py laneslice/table.py laneslice/networks.py laneslice/euler.py laneslice/logic.py build/template.json
	$(PYTHON) -m laneslice.plan --table $(CASE_TABLE) build/template.json build/cases/plan $*
build/cases/cells/%.cdl: build/cases/plan/%.json laneslice/cdl.py
	$(PYTHON) -m laneslice.cdl build/cases/cells $<
build/cases/gds/%.gds: build/cases/plan/%.json klayout/assemble.py klayout/python/laneslice_pcells/*.py laneslice/table.py build/template.json
	klayout -zz -rd cells=$* -rd out=build/cases/gds -rd table=$(CASE_TABLE) -rd plans=build/cases/plan -r klayout/assemble.py
build/cases/lef/%.lef: build/cases/gds/%.gds magic/lef.tcl $(CASE_TABLE)
	@mkdir -p build/cases/lef
	rm -f $@
	CELL=$* GDS=$< OUT=$@ CLASS="$$($(TABLE) --table $(CASE_TABLE) class $*)" PINS="$$($(TABLE) --table $(CASE_TABLE) pins $*)" $(MAGIC) magic/lef.tcl > build/cases/lef/$*.log 2>&1 || { cat build/cases/lef/$*.log; exit 1; }
	@test -s $@ || { echo "lef: Magic wrote no LEF for $*"; exit 1; }

# mos_strip variants beside a TAP (tests/cases/strip_cases.toml), each with its CDL, judged by signoff/cases.toml too
STRIP_TABLE := tests/cases/strip_cases.toml
cases: build/cases/strips.done
build/cases/strips.done: $(STRIP_TABLE) klayout/strip_cases.py klayout/python/laneslice_pcells/*.py build/template.json
	klayout -zz -rd table=$(STRIP_TABLE) -rd out=build/cases -r klayout/strip_cases.py
	touch $@

# The gate assembly's coverage score: every combination of the coverage list placed through the gate PCell by
# COVERAGE_JOBS KLayout workers, drc and lvs on what was drawn, and doc/coverage.rst. A score and never a gate, so
# make check leaves it out. signoff exits 1 when a combination fails, which the score counts; a higher status, or a
# report that the generator cannot read, stops here.
COVERAGE_JOBS ?= 2
COVERAGE_LIST := tests/cases/coverage.toml
coverage: .venv/done build/template.json build/gds/TAP.gds cells/TAP.cdl lef/TAP.lef lef/laneslice_site.lef
	rm -rf build/coverage
	$(PYTHON) -m laneslice.coverage place $(COVERAGE_LIST) build/coverage --jobs $(COVERAGE_JOBS) --command "make coverage COVERAGE_JOBS=$(COVERAGE_JOBS)"
	signoff run build/coverage/coverage.toml --only drc,lvs --out build/coverage/signoff > build/coverage/signoff.log 2>&1; \
		status=$$?; date +%s.%N > build/coverage/finished; tail -n 4 build/coverage/signoff.log; \
		if [ $$status -gt 1 ]; then cat build/coverage/signoff.log; exit 1; fi
	$(PYTHON) -m laneslice.coverage report $(COVERAGE_LIST) build/coverage doc/coverage.rst

# The activity study's test cells, extracted for ngspice, and the input-order study of the two NAND4 test cells,
# which writes doc/activity_figures.rst. It takes about half a minute, two ngspice runs at a time, so make check
# leaves it out; the NAND2 comparison with ngspice is a test.
ACTIVITY_CASES := ACT_NAND2 ACT_NAND4_OUT ACT_NAND4_RAIL
$(ACTIVITY_CASES:%=build/extracted/%.spice): build/extracted/%.spice: build/cases/gds/%.gds build/cases/cells/%.cdl signoff/cases.toml
	signoff extract signoff/cases.toml $*
activity: $(ACTIVITY_CASES:%=build/extracted/%.spice) $(ACTIVITY_CASES:%=build/cases/plan/%.json) .venv/done
	$(PYTHON) -m laneslice.activity_study build/activity doc/activity_figures.rst

# the comparator netlist of our own cells against its RTL, proven equal by Yosys
proof:
	$(PYTHON) -m laneslice.proof rtl/comparator.v flow/comparator/comparator_cells.v verilog

# Datasheets of the logic cells beside their kit cells, with the Elmore estimate of every arc, input capacitance and
# leakage from our committed Liberty and the kit's at the same corners, and the design note's table of estimates, and
# TIE's beside the kit's two tie cells with the output resistance of benches/tie_resistance.sp, a documentation
# target that make check leaves out. signoff
# sim exits 1 when a row of the bench is missed (peak_idd_wins is), so only a higher status stops here, and the
# generator refuses a run that left a figure out.
DATASHEET_LOADS := 2f,5f,10f,23.4f,50f,100f
DATASHEET_NOMINAL := 23.4f
KIT_LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib
DATASHEET_KIT_LIBS := tt=$(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib ss=$(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
datasheets: $(GDS) $(PLANS) $(EXTRACTED) $(CORNERS:%=lib/laneslice_%.lib) lef/laneslice_site.lef .venv/done
	rm -rf build/datasheets && mkdir -p build/datasheets
	signoff run signoff/laneslice.toml --only lvs --out build/datasheets/lvs > build/datasheets/lvs.log || { cat build/datasheets/lvs.log; exit 1; }
	for corner in $(CORNERS); do \
		command="signoff sim signoff/laneslice.toml kit_compare --corner $$corner --at cload=$(DATASHEET_LOADS) -j 2 --out build/datasheets/$$corner"; \
		echo "$$command"; $$command > build/datasheets/$$corner.log 2>&1; status=$$?; \
		if [ $$status -gt 1 ]; then cat build/datasheets/$$corner.log; exit 1; fi; \
		printf 'command: %s\ndate: %s\nsignoff: %s\n' "$$command" "$$(date +%F)" "$$(signoff --version)" > build/datasheets/$$corner/run.txt; \
	done
	$(PYTHON) -m laneslice.datasheet $(foreach corner,$(CORNERS),--run $(corner)=build/datasheets/$(corner) --lib $(corner)=lib/laneslice_$(corner).lib) \
		$(DATASHEET_KIT_LIBS:%=--kit-lib %) --site lef/laneslice_site.lef --areas build/datasheets/lvs/report.json \
		--nominal $(DATASHEET_NOMINAL) --out doc/datasheets --elmore-table doc/elmore_estimates.rst
	$(PYTHON) -m laneslice.tie_datasheet --areas build/datasheets/lvs/report.json --run build/datasheets/tie \
		$(foreach corner,$(CORNERS),--lib $(corner)=lib/laneslice_$(corner).lib) $(DATASHEET_KIT_LIBS:%=--kit-lib %) --out doc/datasheets

test: library cases block build/extracted/ACT_NAND2.spice
	$(PYTHON) -m pytest -q tests

signoff: library cases block
	signoff run signoff/cases.toml --only drc,lvs
	signoff run signoff/laneslice.toml

check: test signoff

clean:
	rm -rf build
