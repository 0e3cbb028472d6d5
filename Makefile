# Tilco library build

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
CELLS := tilco_inv_2 tilco_celem2_1 tilco_dicelatch_1

# Cells with Liberty and Verilog views; the LDUT latch waits for its layout
CHARACTERISED := tilco_inv_2 tilco_celem2_1 tilco_dicelatch_1
CONFIG := signoff/tilco.toml

# Cells whose layout is not drawn yet: schematic and CDL only
SCHEMATIC_CELLS := tilco_ldutlatch_1

# Every tool call names the kit itself, because the shell may set another
export PDK := ihp-sg13g2
export PDK_ROOT
export FLOW_HOME

CDL := $(CELLS:%=$(BUILD)/cdl/%.cdl) $(SCHEMATIC_CELLS:%=$(BUILD)/cdl/%.cdl)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/tilco_site.lef
SPICE := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBS := $(BUILD)/lib/tilco_typ_1p20V_25C.lib $(BUILD)/lib/tilco_slow_1p08V_125C.lib
VERILOG := $(CHARACTERISED:%=$(BUILD)/verilog/%.v)

.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all cdl gds lef extract lib verilog tracks views rules block signoff test suites compare study clean

all: cdl gds lef lib verilog tracks block

cdl: $(CDL)
gds: $(GDS)
lef: $(LEF)
extract: $(SPICE)
lib: $(LIBS)
verilog: $(VERILOG)
tracks: $(BUILD)/openroad/tracks.tcl

# Sources are found by wildcard, so that a missing one reaches the script,
# which names it
$(BUILD)/cdl/%.cdl: $$(wildcard cells/$$*/$$*.sch cells/$$*/$$*.sym cells/$$*/$$*.yaml) \
		layout/netlist.tcl common/spec.tcl
	tclsh layout/netlist.tcl $* $(BUILD)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $$(wildcard cells/$$*/$$*.tcl) layout/template.tcl layout/build.tcl \
		common/row.tcl common/row.txt
	@mkdir -p $(BUILD)/log
	TILCO_CELL=$* TILCO_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/build.tcl > $(BUILD)/log/$*.magic.log
	@tail -n 1 $(BUILD)/log/$*.magic.log

$(BUILD)/lef/tilco_site.lef: layout/site.tcl layout/template.tcl common/row.tcl common/row.txt
	tclsh layout/site.tcl $@

$(BUILD)/openroad/tracks.tcl: layout/tracks.tcl common/row.tcl common/row.txt
	tclsh layout/tracks.tcl $@ $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/cdl/%.cdl
	signoff extract $(CONFIG) $*

# Both corners in one run, so that the tables share their sessions
$(LIBS) &: $(CHARACTERISED:%=$(BUILD)/extracted/%.spice) \
		$(foreach cell,$(CHARACTERISED),cells/$(cell)/$(cell).yaml) char/characterise.tcl char/constraints.tcl \
		$(wildcard common/*.tcl) signoff/tilco.limits.toml
	tclsh char/characterise.tcl $(CHARACTERISED)

$(VERILOG) &: $(BUILD)/lib/tilco_typ_1p20V_25C.lib char/verilog.tcl common/spec.tcl common/pool.tcl
	tclsh char/verilog.tcl $(BUILD)/lib/tilco_typ_1p20V_25C.lib $(BUILD)/verilog $(CHARACTERISED)

# Central block: fixed placement, routing, merge and timing at both corners
BLOCK := $(BUILD)/block
CORNERS := typ_1p20V_25C slow_1p08V_125C
block: $(BLOCK)/central.gds $(CORNERS:%=$(BLOCK)/central.%.sta.txt)

blocks/central/central.v: blocks/central/pipeline.tcl
	tclsh $< $@

$(BLOCK)/central.odb $(BLOCK)/central.def $(BLOCK)/central.v $(BLOCK)/central.spef &: \
		blocks/central/central.v blocks/central/central.sdc blocks/central/config.tcl \
		$(wildcard blocks/flow/*.tcl) layout/pin_access.tcl $(BUILD)/openroad/tracks.tcl common/row.txt \
		$(LEF) $(BUILD)/lib/tilco_typ_1p20V_25C.lib
	@mkdir -p $(BLOCK)
	BLOCK_DIR=blocks/central BLOCK_BUILD=$(BLOCK) BLOCK_LEFS="$(CELLS:%=$(BUILD)/lef/%.lef)" \
		BLOCK_LIB=$(BUILD)/lib/tilco_typ_1p20V_25C.lib BLOCK_TRACKS=$(BUILD)/openroad/tracks.tcl \
		openroad -no_init -exit blocks/flow/run.tcl > $(BLOCK)/central.flow.log 2>&1 \
		|| { tail -n 20 $(BLOCK)/central.flow.log; exit 1; }
	@grep -E '^(== step|pin access)' $(BLOCK)/central.flow.log

$(BLOCK)/central.gds: $(BLOCK)/central.def blocks/flow/merge.py $(GDS) $(LEF)
	klayout -b -r blocks/flow/merge.py -rd def_file=$< \
		-rd lefs="$(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(CELLS:%=$(BUILD)/lef/%.lef)" \
		-rd gds="$(GDS)" -rd layer_map=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map -rd output=$@

$(BLOCK)/central.%.sta.txt: $(BLOCK)/central.v $(BLOCK)/central.spef $(BUILD)/lib/tilco_%.lib \
		blocks/central/central.sdc blocks/flow/sta.tcl
	BLOCK_DESIGN=central BLOCK_BUILD=$(BLOCK) BLOCK_CORNER=$* BLOCK_LIB=$(BUILD)/lib/tilco_$*.lib \
		BLOCK_SDC=blocks/central/central.sdc sta -no_init -exit blocks/flow/sta.tcl > $(BLOCK)/central.$*.sta.log 2>&1 \
		|| { tail -n 20 $(BLOCK)/central.$*.sta.log; exit 1; }
	@grep -E 'slack|data arrival' $@

# Ring rule deck on every drawn cell; a report is kept for a cell that fails
rules: $(GDS) $(CDL) common/row.txt
	@mkdir -p $(BUILD)/rules
	@status=0; for cell in $(CELLS); do \
		klayout -b -r rules/rings.drc -rd gds=$(BUILD)/gds/$$cell.gds \
			-rd spec=cells/$$cell/$$cell.yaml -rd cdl=$(BUILD)/cdl/$$cell.cdl \
			-rd report=$(BUILD)/rules/$$cell.json || status=1; \
	done; exit $$status

# Copy the built abstracts, netlists, Liberty and models over the committed
# views
views: cdl lef lib verilog tracks
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	mkdir -p views/lib views/verilog
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(BUILD)/openroad/tracks.tcl views/openroad/

# Kit latch through the node bench, the pair charge and the node tables;
# not part of CI
compare: all
	tclsh char/compare.tcl
	tclsh char/drive.tcl -write-reference char/kit_drive.txt
	tclsh inject/compare.tcl

# Setup, hold and pulse width of the LDUT schematic beside the kit latch,
# and the write-path study of both latches; not part of CI
study: $(BUILD)/cdl/tilco_ldutlatch_1.cdl
	signoff extract $(CONFIG) sg13g2_dlhq_1
	tclsh char/study.tcl
	tclsh char/writepath.tcl

signoff: all
	signoff run $(CONFIG)

suites:
	tclsh tests/all.tcl

# Suites, rebuild and sign-off, each timed, with one summary line
test:
	tclsh tests/run.tcl $(CONFIG)

clean:
	rm -rf $(BUILD)
