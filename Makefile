SPEC ?= specs/sky130_3v3.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN = build/design
NETLIST = build/netlist
GDS = build/gds
UNITS = w3p40 w0p68
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SCHEMATICS = $(UNITS:%=$(DESIGN)/og_pnp8_%.sch)
NETLISTS = $(UNITS:%=$(NETLIST)/og_pnp8_%.spice)
DEVICES = $(UNITS:%=$(GDS)/devices/og_dev_%.gds)
ARRAYS = $(UNITS:%=$(GDS)/og_pnp8_%.gds)
SOURCES = $(wildcard ourgauge/*.py)

.PHONY: all test design centroid clean

all: $(SCHEMATICS) $(NETLISTS) $(ARRAYS) $(DESIGN)/pnp_tt.tsv centroid

# kit table from the kit's own cards
$(DESIGN)/pnp_tt.tsv: ourgauge/kit.py ourgauge/ngspice.py
	$(PYTHON) -m ourgauge.kit table $@

# schematics, benches and hand figures
$(SCHEMATICS) $(DESIGN)/benches/og_pnp8.sp $(DESIGN)/og_pnp8.json &: $(SPEC) $(SOURCES) ourgauge/data/pnp_tt.tsv
	$(PYTHON) -m ourgauge build $(SPEC) --out $(DESIGN)

$(NETLISTS) &: $(SCHEMATICS) ourgauge/schematic.py
	$(PYTHON) -m ourgauge.schematic netlist $(DESIGN) --out $(NETLIST)

# devices from the kit's generator, then the arrays
$(DEVICES) &: ourgauge/layout/devices.tcl
	mkdir -p $(GDS)/devices
	cd $(GDS)/devices && $(MAGIC) $(CURDIR)/ourgauge/layout/devices.tcl > magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }

$(GDS)/og_pnp8_%.gds: $(GDS)/devices/og_dev_%.gds ourgauge/layout/pnp8.py ourgauge/kit.py
	$(PYTHON) -m ourgauge.layout.pnp8 $* $< $@

centroid: $(ARRAYS)
	$(PYTHON) -m ourgauge.layout.centroid $(ARRAYS)

# committed copies of the generated views
design: $(SCHEMATICS) $(DESIGN)/benches/og_pnp8.sp $(DESIGN)/og_pnp8.json $(DESIGN)/pnp_tt.tsv
	mkdir -p design/benches
	cp $(SCHEMATICS) $(DESIGN)/og_pnp8.json design/
	cp $(DESIGN)/benches/og_pnp8.sp design/benches/
	cp $(DESIGN)/pnp_tt.tsv ourgauge/data/pnp_tt.tsv

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/og_vref.toml

clean:
	rm -rf build
