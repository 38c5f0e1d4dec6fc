# temvc flow. `make` runs every built step on every kit, `make test` the unit and own-check tests.

KITS := sg13g2
KIT ?= sg13g2
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CARGO ?= cargo
TEMVC := target/release/temvc

GDS := build/gds/$(KIT)
ARRAYS := vc_row p3_row

.PHONY: all build layout schematics check-rings row-variants signoff test clean

all:
	@for kit in $(KITS); do $(MAKE) --no-print-directory KIT=$$kit signoff || exit 1; done

build:
	$(CARGO) build --release --locked

# arrays, their merged library and the schematics that LVS holds them to
layout: build
	$(TEMVC) tile --kit $(KIT) --out $(GDS) --lef-out build/lef/$(KIT)
	$(PYTHON) scripts/merge_gds.py $(GDS)/arrays.gds $(ARRAYS:%=$(GDS)/%.gds)
	$(MAKE) --no-print-directory KIT=$(KIT) schematics

schematics:
	$(PYTHON) designs/rows_spice.py $(KIT) build/designs/$(KIT)

check-rings: layout
	$(PYTHON) checks/guard_ring.py --gds $(GDS)/arrays.gds --layers $(GDS)/layers.toml --rings checks/rings.toml

# the rows at other finger counts than the sizing's, through signoff's drc and lvs
row-variants: build
	scripts/row_variants.sh $(KIT) tests/cases/rows/*.toml

signoff: layout check-rings
	signoff run signoff/ota_$(KIT).toml

test:
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest discover -s tests/checks -t .

clean:
	rm -rf build
