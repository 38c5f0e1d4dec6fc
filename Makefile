# temvc flow. `make` runs every built step on every kit, `make test` the unit and own-check tests.

KITS := sg13g2 sky130
TABLE_KITS := sg13g2 sky130
KIT ?= sg13g2
JOBS ?= $(shell nproc)
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CARGO ?= cargo
TEMVC := target/release/temvc

GDS := build/gds/$(KIT)
# a kit with a floorplan has its top cell drawn, and its subcircuit places the rows
FLOORPLAN := $(wildcard designs/$(KIT)/floorplan.toml)
ARRAYS := p2_row p3_row p1p0_row vc_row n2_row n3_row

.SECONDEXPANSION:

.PHONY: all build tables table-files charts search size bench-size netlist report crossings input-range mc-full layout schematics check-rings check-rules lvs-klayout lef-read picture extraction rows-ota row-variants figures view-files views datasheet signoff test test-rust test-checks clean

all: tables charts
	@for kit in $(KITS); do $(MAKE) --no-print-directory KIT=$$kit signoff || exit 1; done

build:
	$(CARGO) build --release --locked

# gm/ID tables of every kit, one ngspice run a table, run side by side
tables: build
	@files=$$(for kit in $(TABLE_KITS); do $(TEMVC) tables --kit $$kit --list || exit 1; done) || exit 1; \
	$(MAKE) --no-print-directory -j$(JOBS) table-files TABLE_FILES="$$(echo $$files) $(TABLE_KITS:%=build/tables/%/pelgrom.tsv)"

table-files: $(TABLE_FILES)

TABLE_SOURCES = tables/sweep.spice src/sweep.rs src/spice.rs src/table.rs
kit_of = $(firstword $(subst /, ,$1))
build/tables/%.tsv: $(TABLE_SOURCES) kits/$$(call kit_of,$$*)/devices.toml signoff/ota_$$(call kit_of,$$*).limits.toml | build
	$(TEMVC) tables --kit $(call kit_of,$*) --only $(notdir $*)

build/tables/%/pelgrom.tsv: tables/mismatch.spice src/pelgrom.rs src/spice.rs kits/%/devices.toml | build
	$(TEMVC) pelgrom --kit $*

# gm/ID charts of every device into doc/, from the typical-corner tables
charts: tables
	@for kit in $(TABLE_KITS); do $(TEMVC) charts --kit $$kit || exit 1; done

# NSGA-II search into build/size/KIT; size also makes its choice the committed sizing, netlist,
# benches and (on a drawn kit) row schematics, and holds it against the schematic at every corner
# (doc/size_KIT.md)
search: tables
	$(TEMVC) size --kit $(KIT)

size: search
	cp build/size/$(KIT)/sizing.toml designs/$(KIT)/sizing.toml
	cp build/size/$(KIT)/population.csv tests/cases/size/population_$(KIT).csv
	$(MAKE) --no-print-directory KIT=$(KIT) netlist
	mkdir -p benches/$(KIT)
	cp build/netlist/$(KIT)/ota.spice designs/$(KIT)/ota.spice
	if [ -f build/netlist/$(KIT)/ota.cdl ]; then cp build/netlist/$(KIT)/ota.cdl designs/$(KIT)/ota.cdl; fi
	$(MAKE) --no-print-directory KIT=$(KIT) schematics
	cp build/designs/$(KIT)/*_row.spice build/designs/$(KIT)/*_row.cdl designs/$(KIT)/
	cp build/netlist/$(KIT)/benches/*.spice benches/$(KIT)/
	$(PYTHON) scripts/confirm_size.py $(KIT) doc/size_$(KIT).md

# ms a candidate of the search on one thread, both kits, from tests/cases/size/bench_KIT.toml;
# a benchmark, not a test
bench-size: tables
	@for kit in $(KITS); do $(TEMVC) bench-size --kit $$kit --search tests/cases/size/bench_$$kit.toml || exit 1; done

# subcircuit and benches from the committed sizing, into build/ where signoff reads them
netlist: build
	$(TEMVC) netlist --kit $(KIT) --out build/netlist/$(KIT)/ota.spice --benches build/netlist/$(KIT)/benches $(FLOORPLAN:%=--floorplan %)

# the input common-mode range at every corner on the schematic, outside CI (doc/input_range_KIT.md)
input-range: netlist
	$(PYTHON) scripts/input_range.py $(KIT) doc/input_range_$(KIT).md

# the ac, loop and range benches at slow and cold and at fast and hot, at the full and 90 % supply,
# from the decks of the last signoff run, outside CI (doc/crossings_KIT.md)
crossings:
	$(PYTHON) scripts/crossings.py $(KIT) doc/crossings_$(KIT).md

# each spec row's worst figure on the schematic and after extraction, and the matched nets' wiring
# capacitance, from the last signoff run of the kit, outside CI (doc/extraction_KIT.md)
extraction: build
	$(PYTHON) scripts/extraction.py $(KIT) doc/extraction_$(KIT).md

# the amplifier composed of the last signoff run's extracted rows, and its extracted top cell,
# against the model with its wiring at every corner (doc/rows_ota_KIT.md); CI runs it at ff_cold
# and ss_hot with --check
rows-ota: build
	$(PYTHON) scripts/rows_ota.py $(KIT) --per-row --out doc/rows_ota_$(KIT).md

# 300 mismatch samples at tt, ss_hot and ff_cold on the schematic, outside CI (doc/mc_KIT.md)
mc-full: netlist
	$(PYTHON) scripts/mc_full.py $(KIT) doc/mc_$(KIT).md

# arrays, their merged library and the schematics that LVS holds them to
layout: build
	$(TEMVC) tile --kit $(KIT) --out $(GDS) --lef-out build/lef/$(KIT) $(FLOORPLAN:%=--floorplan %)
	$(PYTHON) scripts/merge_gds.py $(GDS)/arrays.gds $(ARRAYS:%=$(GDS)/%.gds)
	$(MAKE) --no-print-directory KIT=$(KIT) schematics

schematics:
	$(PYTHON) designs/rows_spice.py $(KIT) build/designs/$(KIT)

# with a top cell, each ring must also reach its rail's label in the top cell through metal
check-rings: layout
	$(PYTHON) checks/guard_ring.py --layers $(GDS)/layers.toml --rings checks/rings.toml \
		$(if $(FLOORPLAN),--gds $(GDS)/ota.gds --top ota,--gds $(GDS)/arrays.gds)

# the own checks of the rules that the specification names besides the kit's deck (LU.b and the
# wide-metal spaces on SG13G2), on every row and the top cell
RULE_GDS := $(GDS)/arrays.gds $(if $(FLOORPLAN),$(GDS)/ota.gds)
check-rules: layout
	$(PYTHON) checks/latchup.py --layer-map $(LAYER_PROPS_$(KIT)) --rules checks/rules_$(KIT).toml $(RULE_GDS:%=--gds %)
	$(PYTHON) checks/wide_metal.py --layer-map $(LAYER_PROPS_$(KIT)) --rules checks/rules_$(KIT).toml $(RULE_GDS:%=--gds %)

# the kit's own LVS deck, which signoff does not run
lvs-klayout: layout
	$(PYTHON) checks/lvs_klayout.py --kit $(KIT) --gds-dir $(GDS) --cdl-dir designs/$(KIT) --run-dir build/lvs_klayout/$(KIT) $(ARRAYS) $(if $(FLOORPLAN),ota)

# every LEF abstract read by OpenROAD beside the kit's technology LEF
TECH_LEF_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
TECH_LEF_sky130 := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
TECH_LEF := $(TECH_LEF_$(KIT))
lef-read: layout
	$(PYTHON) checks/lef_read.py --tech $(TECH_LEF) build/lef/$(KIT)

# a picture of the top cell for doc/arrays.rst, in the kit's KLayout colours
LAYER_PROPS_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYER_PROPS_sky130 := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
picture: layout
	$(PYTHON) scripts/layout_picture.py $(GDS)/ota.gds ota doc/ota_$(KIT).png --width 1200 --layer-props $(LAYER_PROPS_$(KIT))

# the rows at other finger counts than the sizing's, through signoff's drc and lvs and the kit's LVS
# deck, with the top cell; on SKY130 the rows alone through signoff's drc and lvs, to keep CI inside
# its hour (its committed rows and top cell run the kit's deck in make lvs-klayout)
VARIANT_sky130 := VARIANT_TOP=no VARIANT_DECK=no
row-variants: build
	$(VARIANT_$(KIT)) scripts/row_variants.sh $(KIT) "$(ARRAYS)" tests/cases/rows/$(KIT)/*.toml

# every spec row's figures of the last signoff run into designs/KIT/figures.csv, at design time as
# make size is; the views and the datasheet are made from it, and CI holds it to each run
figures:
	$(PYTHON) scripts/figures.py write $(KIT)

# the hand-over views from designs/KIT/figures.csv and the top cell's LEF, into build/views/KIT/,
# which signoff's [[rebuilt]] holds views/KIT/ to; the macro-model compiled by OpenVAF under build/
VIEWS := build/views/$(KIT)
view-files: layout
	rm -rf $(VIEWS).partial
	mkdir -p $(VIEWS).partial build/osdi/$(KIT)
	$(PYTHON) scripts/views_xschem.py $(KIT) $(VIEWS).partial
	$(PYTHON) scripts/views_va.py $(KIT) $(VIEWS).partial
	openvaf $(VIEWS).partial/ota.va -o build/osdi/$(KIT)/ota.osdi
	cp build/lef/$(KIT)/ota.lef $(VIEWS).partial/ota.lef
	rm -rf $(VIEWS)
	mv $(VIEWS).partial $(VIEWS)

views: view-files
	mkdir -p views/$(KIT)
	cp $(VIEWS)/* views/$(KIT)/

# doc/datasheet_KIT.md and its plots from designs/KIT/figures.csv, the last signoff run's decks
# run again at tt, the search's front and the top cell
datasheet: search layout
	$(PYTHON) scripts/datasheet.py $(KIT)

# signoff holds the committed sizing, netlist, benches and row schematics to the ones rebuilt here
signoff: search netlist layout check-rings view-files $(if $(wildcard checks/rules_$(KIT).toml),check-rules)
	signoff run signoff/ota_$(KIT).toml
	$(MAKE) --no-print-directory KIT=$(KIT) report

# each spec row's worst figure from the last signoff run of the kit (doc/signoff_KIT.md)
report: build
	$(TEMVC) report --kit $(KIT) --out doc/signoff_$(KIT).md --run "signoff run signoff/ota_$(KIT).toml on $$(date -u +%F)"

# the Rust tests and the own checks' tests side by side: one long Rust test holds a core alone
test: tables
	$(MAKE) --no-print-directory -j2 test-rust test-checks

test-rust:
	$(CARGO) test --release --locked

test-checks:
	$(PYTHON) -m unittest discover -s tests/checks -t .

clean:
	rm -rf build
