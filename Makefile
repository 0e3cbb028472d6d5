# Tilco library build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
CELLS := tilco_inv_2 tilco_celem2_1
CONFIG := signoff/tilco.toml

# Cells whose layout is not drawn yet: schematic and CDL only
SCHEMATIC_CELLS := tilco_ldutlatch_1

# Every tool call names the kit itself, because the shell may set another
export PDK := ihp-sg13g2
export PDK_ROOT

CDL := $(CELLS:%=$(BUILD)/cdl/%.cdl) $(SCHEMATIC_CELLS:%=$(BUILD)/cdl/%.cdl)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/tilco_site.lef
SPICE := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBS := $(BUILD)/lib/tilco_typ_1p20V_25C.lib $(BUILD)/lib/tilco_slow_1p08V_125C.lib
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all cdl gds lef extract lib verilog views rules signoff test tests compare clean

all: cdl gds lef lib verilog

cdl: $(CDL)
gds: $(GDS)
lef: $(LEF)
extract: $(SPICE)
lib: $(LIBS)
verilog: $(VERILOG)

# Sources are found by wildcard, so that a missing one reaches the script,
# which names it
$(BUILD)/cdl/%.cdl: $$(wildcard cells/$$*/$$*.sch cells/$$*/$$*.sym cells/$$*/$$*.yaml) \
		layout/netlist.tcl common/spec.tcl
	tclsh layout/netlist.tcl $* $(BUILD)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $$(wildcard cells/$$*/$$*.tcl) layout/template.tcl layout/build.tcl
	@mkdir -p $(BUILD)/log
	TILCO_CELL=$* TILCO_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/build.tcl > $(BUILD)/log/$*.magic.log
	@tail -n 1 $(BUILD)/log/$*.magic.log

$(BUILD)/lef/tilco_site.lef: layout/site.tcl layout/template.tcl
	tclsh layout/site.tcl $@

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/cdl/%.cdl
	signoff extract $(CONFIG) $*

# Both corners in one run, so that the tables share their sessions
$(LIBS) &: $(SPICE) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).yaml) char/characterise.tcl \
		$(wildcard inject/*.tcl) common/spec.tcl
	tclsh char/characterise.tcl $(CELLS)

$(VERILOG) &: $(BUILD)/lib/tilco_typ_1p20V_25C.lib char/verilog.tcl common/spec.tcl
	tclsh char/verilog.tcl $(BUILD)/lib/tilco_typ_1p20V_25C.lib $(BUILD)/verilog $(CELLS)

# Ring rule deck on every drawn cell; a report is kept for a cell that fails
rules: $(GDS) $(CDL)
	@mkdir -p $(BUILD)/rules
	@status=0; for cell in $(CELLS); do \
		klayout -b -r rules/rings.drc -rd gds=$(BUILD)/gds/$$cell.gds \
			-rd spec=cells/$$cell/$$cell.yaml -rd cdl=$(BUILD)/cdl/$$cell.cdl \
			-rd report=$(BUILD)/rules/$$cell.json || status=1; \
	done; exit $$status

# Copy the built abstracts, netlists, Liberty and models over the committed
# views
views: cdl lef lib verilog
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	mkdir -p views/lib views/verilog
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/

# Kit latch through the node bench, the pair charge and the node tables;
# not part of CI
compare: all
	tclsh inject/compare.tcl

signoff: all
	signoff run $(CONFIG)

tests:
	tclsh tests/all.tcl

# Suites, rebuild and sign-off, each timed, with one summary line
test:
	tclsh tests/run.tcl $(CONFIG)

clean:
	rm -rf $(BUILD)
