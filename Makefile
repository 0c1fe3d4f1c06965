PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c 'import cells; print(*cells.CELLS)')
ifeq ($(CELLS),)
$(error the cell registry could not be read)
endif
# the primitive cells take their sizes and nets from the amplifier's parameter object, and the
# datasheet, the crossings and the Verilog-A model draw nothing
SOURCES := $(filter-out protrace/datasheet.py protrace/crossings.py protrace/veriloga.py,$(wildcard protrace/*.py)) \
	protrace/sizing/topology.py cells/__init__.py cells/amp.py
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ifeq ($(CONFIGS),)
$(error no sign-off configuration in signoff/)
endif

.PHONY: all test views clean sizing $(CELLS) $(CELLS:%=draw-%)
.DELETE_ON_ERROR:
.SECONDARY:

all: $(CELLS) gmid sizing

$(CELLS): %: build/report/%.json build/kitlvs/%.json

# views only, without the own checks or the kit's LVS deck, for the faults that sign-off judges on a layout
$(CELLS:%=draw-%): draw-%: build/gds/%.gds build/spice/%.spice build/lef/%.lef build/cdl/%.cdl

# the kit's PCell library writes its preprocessed modules under fixed names in the
# temporary folder, so each run gets its own folder to keep parallel builds apart
build/gds/%.gds build/gds/%.matched build/spice/%.spice build/lef/%.lef build/cdl/%.cdl: cells/%.py $(SOURCES)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -rd cell_name=$* -rd out_dir=build -r protrace/build.py; \
	status=$$?; rm -rf $$scratch; exit $$status

# the block draws every part again in its own layout, from the same parameter objects
build/gds/amp.gds build/gds/amp.matched build/spice/amp.spice build/lef/amp.lef build/cdl/amp.cdl: $(wildcard cells/*.py)

build/report/%.json: build/gds/%.gds build/gds/%.matched
	mkdir -p $(@D)
	$(PYTHON) -m protrace.checks --gds $< --cell $* $$(cat build/gds/$*.matched) --report $@

build/kitlvs/%.json: build/gds/%.gds build/cdl/%.cdl protrace/kitlvs.py protrace/cdl.py
	$(PYTHON) -m protrace.kitlvs --cell $* --gds $< --cdl build/cdl/$*.cdl --run-dir build/kitlvs/$* --report $@

# sign-off's extracted netlist, on which the tests compare the coupling of twin nets
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract signoff/amp.toml $*

views: all
	mkdir -p views/spice views/lef views/cdl
	cp $(CELLS:%=build/spice/%.spice) views/spice/
	cp $(CELLS:%=build/cdl/%.cdl) views/cdl/
	cp build/sizing/amp.py cells/amp.py
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	mkdir -p protrace/sizing/tables
	cp $(GMID_TABLES) protrace/sizing/tables/

test: all $(CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m pytest -q
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# amplifier sizing from the committed tables, compared with cells/amp.py by sign-off

SIZING := $(wildcard protrace/sizing/*.py) protrace/amplifier.py protrace/devices.py $(wildcard protrace/sizing/tables/*.csv) benches/op.sp

sizing: build/sizing/amp.py

build/sizing/amp.py build/sizing/amp.json &: $(SIZING)
	mkdir -p build/sizing
	$(PYTHON) -m protrace.sizing.amp --params build/sizing/amp.py --report build/sizing/amp.json

# loop bench at the temperature crossings, on the schematic, outside CI

.PHONY: loop-crossings
loop-crossings: build/spice/amp.spice
	$(PYTHON) -m protrace.sizing.crossings --netlist build/spice/amp.spice --bench benches/loop.sp \
		--folder build/crossings/loop --report build/crossings/loop.json --out doc/sizing_crossings.rst

# the binding rows' benches at the crossings, on the extracted amplifier, outside CI

.PHONY: crossings
crossings: build/extracted/amp.spice
	$(PYTHON) -m protrace.crossings --netlist build/extracted/amp.spice --folder build/crossings/amp --report build/crossings/amp.json --out doc/crossings.rst

# the amplifier's Verilog-A model: fitted to the last sign-off run by veriloga-model, compiled by
# OpenVAF, and compared with the extracted amplifier at tt by veriloga-compare

.PHONY: veriloga veriloga-model veriloga-compare
veriloga: build/veriloga/amp.osdi

build/veriloga/amp.osdi: views/veriloga/amp.va
	mkdir -p $(@D)
	openvaf $< -o $@

veriloga-model:
	$(PYTHON) -m protrace.veriloga generate --run build/signoff/amp

veriloga-compare: build/extracted/amp.spice
	$(PYTHON) -m protrace.veriloga compare --doc doc/amp_model_figures.rst

# the amplifier's datasheet and extraction report from the last sign-off run in build/signoff/amp,
# and the small copy of that run on which the datasheet's test builds it

.PHONY: datasheet datasheet-case
datasheet: build/gds/amp.gds
	$(PYTHON) -m protrace.datasheet build --run build/signoff/amp --out doc/amp.rst --extraction doc/extraction.rst --figures doc/figures

datasheet-case: build/gds/amp.gds
	$(PYTHON) -m protrace.datasheet case --run build/signoff/amp --route build/route/amp.json --out tests/cases/datasheet

# gm/ID tables

GMID_DEVICES := sg13_hv_nmos sg13_hv_pmos
GMID_CORNERS := tt ss ff
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(GMID_CORNERS:%=build/gmid/$(device)_%.csv))

.PHONY: gmid
gmid: $(GMID_TABLES)

gmid_corner = $(lastword $(subst _, ,$*))
gmid_device = $(*:%_$(gmid_corner)=%)

build/gmid/%.csv: protrace/sizing/gmid.sp protrace/sizing/sweep.py protrace/sizing/tables.py
	$(PYTHON) -m protrace.sizing.sweep --device $(gmid_device) --corner $(gmid_corner) --out $@

clean:
	rm -rf build
