export PDK := ihp-sg13g2

TOP_CELLS := spire_pl1_1 spire_plf1_1 spire_pl2_1 spire_plf2_1 spire_tap
SUB_CELLS := spire_dcvspg spire_pg1 spire_pgf1 spire_pg2 spire_pgf2

CELLS ?= $(TOP_CELLS)
NETLISTED := $(SUB_CELLS) $(filter-out spire_tap,$(TOP_CELLS))
JOBS := $(shell nproc)

KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(KIT_TECH)/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :cells'
SIGNOFF := signoff run signoff/spire.toml

SCHEMATIC_SOURCES := $(wildcard cells/*/*.sch cells/*/*.sym)
LAYOUT_SOURCES := layout/template.tcl layout/build.tcl

# prints the wall time of one stage and keeps its exit status
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s wall"; exit $$status

.PHONY: all schematics layout lef-update extract char lib-update check-benches check-char check-breakdown check-slow-clock check-power-up check-layout redesign-netlists test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: schematics layout char

schematics: $(NETLISTED:%=build/spice/%.spice)

layout: $(CELLS:%=build/gds/%.gds)

lef-update: $(CELLS:%=build/lef/%.lef)
	cp $^ lef/

build/spice/%.spice: cells/$$*/$$*.sch $(SCHEMATIC_SOURCES)
	@mkdir -p build/spice build/logs
	@echo "netlist $*"
	@$(XSCHEM) -o build/spice -N $*.spice $< >build/logs/xschem.$*.log 2>&1 \
		|| { tail -n 30 build/logs/xschem.$*.log; exit 1; }

# outputs are removed first so that a stale file never stands in for a failed build
build/gds/%.gds build/lef/%.lef build/mag/%.mag: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/lef build/mag build/logs
	@rm -f build/gds/$*.gds build/lef/$*.lef build/mag/$*.mag
	@echo "layout $*"
	@CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/logs/magic.$*.log 2>&1 \
		|| { tail -n 30 build/logs/magic.$*.log; exit 1; }
	@test -s build/gds/$*.gds -a -s build/lef/$*.lef -a -s build/mag/$*.mag \
		|| { tail -n 30 build/logs/magic.$*.log; echo "layout/build.tcl left no GDS, LEF or .mag for $*"; exit 1; }

# a register draws its sub-cells again in its own run, so it needs their scripts, not their builds
build/gds/spire_pl1_1.gds build/lef/spire_pl1_1.lef build/mag/spire_pl1_1.mag: \
	$(foreach cell,$(SUB_CELLS),cells/$(cell)/$(cell).tcl)
build/gds/spire_plf1_1.gds build/lef/spire_plf1_1.lef build/mag/spire_plf1_1.mag: \
	cells/spire_pl1_1/spire_pl1_1.tcl $(foreach cell,$(SUB_CELLS),cells/$(cell)/$(cell).tcl)

build/gds/spire_pl2_1.gds build/lef/spire_pl2_1.lef build/mag/spire_pl2_1.mag: cells/spire_pl1_1/spire_pl1_1.tcl \
	$(foreach cell,$(SUB_CELLS),cells/$(cell)/$(cell).tcl)
build/gds/spire_plf2_1.gds build/lef/spire_plf2_1.lef build/mag/spire_plf2_1.mag: \
	cells/spire_pl2_1/spire_pl2_1.tcl $(foreach cell,$(SUB_CELLS),cells/$(cell)/$(cell).tcl)

# every generator is drawn by spire_pg1's chain procedure
$(foreach cell,spire_pgf1 spire_pg2 spire_pgf2,build/gds/$(cell).gds build/lef/$(cell).lef build/mag/$(cell).mag): cells/spire_pg1/spire_pg1.tcl

# netlists that sign-off simulates, extracted by signoff itself, and the kit registers that the compare bench runs
EXTRACTED := $(filter-out spire_tap,$(CELLS)) sg13g2_dfrbp_1 sg13g2_dfrbpq_1

extract: schematics layout
	@mkdir -p build/extracted build/logs
	signoff extract signoff/spire.toml $(EXTRACTED) >build/logs/extract.log 2>&1 \
		|| { tail -n 30 build/logs/extract.log; exit 1; }

# Liberty at every corner of the locked limits from the extracted netlists, then Verilog from the typical one
CHAR_CELLS := $(filter-out spire_tap,$(CELLS))

char: extract
	tclsh char/char.tcl lib signoff/spire.limits.toml build/lib "$(CHAR_CELLS)" all
	@mkdir -p build/verilog
	tclsh char/verilog.tcl build/lib/spire_typ_1p20V_25C.lib build/verilog

lib-update:
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# tests of the characteriser, the Verilog generator and the compare bench
check-char:
	tclsh tests/char.test
	tclsh tests/verilog.test
	tclsh tests/compare.test

# tests of the benches' and the study's own measurement code, on recorded and synthetic waveforms and logs
check-benches:
	tclsh tests/benches.test
	tclsh tests/qcrit.test
	python3 -m unittest tests/test_collect.py

# the slow-clock bench's clock-to-Q against ngspice's own measures of the same register
check-slow-clock: schematics
	tclsh benches/hand/slow_clock.tcl typ_1p20V_25C

# the power-up bench's lowest CLKB and slowest first edge against ngspice's own measures
check-power-up: schematics
	tclsh benches/hand/power_up.tcl slow_1p08V_125C

# the template's refusal of layers above Metal2 in row cells, on small cases in Magic
check-layout:
	tclsh tests/layout.test

# schematic-level netlists of the redesign study's candidates, for signoff sim signoff/redesign.toml
redesign-netlists:
	@mkdir -p build/spice
	tclsh benches/redesign/candidates.tcl build/spice

# the breakdown bench's last-stage branch against a second simulation with that stage on its own supply
check-breakdown: schematics
	tclsh benches/hand/last_stage.tcl typ_1p20V_25C

test:
	rm -rf build
	@$(call stage,bench-tests,$(MAKE) --no-print-directory check-benches check-char check-layout)
	@$(call stage,schematics,$(MAKE) --no-print-directory -j$(JOBS) schematics)
	@$(call stage,breakdown-check,$(MAKE) --no-print-directory check-breakdown)
	@$(call stage,slow-clock-check,$(MAKE) --no-print-directory check-slow-clock)
	@$(call stage,power-up-check,$(MAKE) --no-print-directory check-power-up)
	@$(call stage,layout,$(MAKE) --no-print-directory -j$(JOBS) layout CELLS="$(TOP_CELLS)")
	@$(call stage,characterisation,$(MAKE) --no-print-directory char CELLS="$(TOP_CELLS)")
	@$(call stage,signoff,$(SIGNOFF); status=$$?; sh benches/runs.sh build/signoff/spire; (exit $$status))

clean:
	rm -rf build
