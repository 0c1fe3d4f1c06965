PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c 'import cells; print(*cells.CELLS)')
ifeq ($(CELLS),)
$(error the cell registry could not be read)
endif
SOURCES := $(wildcard protrace/*.py) cells/__init__.py
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ifeq ($(CONFIGS),)
$(error no sign-off configuration in signoff/)
endif

.PHONY: all test views clean $(CELLS)
.DELETE_ON_ERROR:
.SECONDARY:

all: $(CELLS)

$(CELLS): %: build/report/%.json

# the kit's PCell library writes its preprocessed modules under fixed names in the
# temporary folder, so each run gets its own folder to keep parallel builds apart
build/gds/%.gds build/spice/%.spice build/lef/%.lef: cells/%.py $(SOURCES)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -rd cell_name=$* -rd out_dir=build -r protrace/build.py; \
	status=$$?; rm -rf $$scratch; exit $$status

build/report/%.json: build/gds/%.gds
	mkdir -p $(@D)
	$(PYTHON) -m protrace.checks --gds $< --cell $* $(shell $(PYTHON) -c 'import cells; print(cells.matched_arguments("$*"))') --report $@

views: all
	mkdir -p views/spice views/lef
	cp $(CELLS:%=build/spice/%.spice) views/spice/
	cp $(CELLS:%=build/lef/%.lef) views/lef/

test: all
	$(PYTHON) -m pytest -q
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
