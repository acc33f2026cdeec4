# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off entry points
# ---------------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CONFIGS  := signoff/primitives.toml signoff/bridge.toml signoff/trim_memory.toml
KIT      := ihp-sg13g2
PIP      := $(PYTHON) -m pip install --quiet --disable-pip-version-check

# requirements of the test extra in pyproject.toml
TEST_EXTRA := import tomllib; \
    print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["optional-dependencies"]["test"])

.PHONY: all cells views study sizing test deps kit pytest extract checks equation3 rccheck \
        picture signoff clean extract-c plots spread crossings memory-pattern

# ---------------------------------------------------------------- build
all: kit
	$(PYTHON) -m vinebridge.build --out build

# Only the cells named in CELLS, over an earlier build, for a fault whose
# patch touches those cells alone (signoff/bridge.toml)
cells: kit
	@if [ -z "$(CELLS)" ]; then echo "make: cells needs CELLS=\"CELL ...\"" >&2; exit 1; fi
	$(PYTHON) -m vinebridge.build --out build $(CELLS)

# refresh the committed schematics and symbols from the last build
views: all
	cp build/xschem/*.sym build/xschem/*.sch xschem/

# ---------------------------------------------------------------- study and sizing
# The study extracts the built arrays for Magic's end term, so it needs them.
study: all
	$(PYTHON) -m vinebridge.study --out data/resistor_study.csv --work build/study

sizing:
	$(PYTHON) -m vinebridge.bridge.sizing --data data/resistor_study.csv

# ---------------------------------------------------------------- kit
# PDK_ROOT comes from the environment only.  The check runs in the recipe,
# and under make -n as well, so targets without the kit (clean) still work.
kit:
	+@if [ -z "$$PDK_ROOT" ]; then \
	    echo "make: PDK_ROOT is not set. Set it to the folder that holds the $(KIT) kit." >&2; \
	    exit 1; \
	fi; \
	if [ ! -d "$$PDK_ROOT/$(KIT)" ]; then \
	    echo "make: PDK_ROOT=$$PDK_ROOT holds no $(KIT) folder. Set it to the folder that holds the $(KIT) kit." >&2; \
	    exit 1; \
	fi

# ---------------------------------------------------------------- test
# each stage is timed for the CI record
test: kit
	@for stage in deps all extract checks signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@echo "---------------- signoff/pending"
	@cat signoff/pending

# The project itself is not installed, because pip would fetch its build
# backend for that.  PYTHONPATH points at the working tree instead.
deps:
	@packages=$$($(PYTHON) -c '$(TEST_EXTRA)') || exit 1; \
	if [ -z "$$packages" ]; then \
	    echo "make: pyproject.toml lists no test extra" >&2; \
	    exit 1; \
	fi; \
	echo "$(PIP) $$packages"; \
	$(PIP) $$packages

pytest: kit
	$(PYTHON) -m pytest -q tests

# The block extracted by Magic through signoff with wire resistance (-D
# parasitics=rc), for the equation (3) check, the R/C check and a test of
# the DC decks
EXTRACTED := build/extracted
RC_NETLIST := $(EXTRACTED)/rc/wheatstone_bridge.spice
extract: kit
	$(SIGNOFF) extract signoff/bridge.toml -D parasitics=rc --out build/extract/rc \
	    --to $(EXTRACTED)/rc wheatstone_bridge

# equation (3) from the arm resistances of the extracted block against its
# settled levels and against the servo (make extract first)
equation3: kit
	$(PYTHON) -m vinebridge.bridge.check --netlist $(RC_NETLIST) --wiring --work build/equation3

# Every binding row at the typical corner on the R/C netlist, which stands in
# for the R/C sign-off (vinebridge.bridge.rc; make extract first)
rccheck: kit
	$(PYTHON) -m vinebridge.bridge.rc --netlist $(RC_NETLIST) --work build/rccheck

# The tests and both checks on the extracted netlist side by side, because
# the settling transient of rccheck holds one core for most of its time;
# rccheck is listed first so that it starts first.
checks: kit
	$(MAKE) --no-print-directory -j2 --output-sync=target rccheck pytest equation3

# ---------------------------------------------------------------- outside CI
# The capacitance-only netlist that the block is signed off on, for the
# runs below, which take minutes to half an hour each (doc/characterisation.rst)
C_NETLIST := $(EXTRACTED)/c/wheatstone_bridge.spice
extract-c: kit
	$(SIGNOFF) extract signoff/bridge.toml --out build/extract/c --to $(EXTRACTED)/c \
	    wheatstone_bridge

# the datasheet plots and their data in doc/plots
plots: kit
	$(PYTHON) -m vinebridge.bridge.plots --netlist $(C_NETLIST) --work build/plots \
	    --out doc/plots --jobs 2

# The trim memory's read_pattern bench, which signoff/trim_memory.toml
# leaves out (signoff/pending), at typical and both supplies on the schematic
memory-pattern: all
	@for vdd in 2.7 3.6; do \
	    $(PYTHON) -m vinebridge.trim_memory.benches pattern --work build/memory_pattern/$$vdd \
	        --corner tt,typ,$$vdd,37.5 || exit 1; \
	done

# 200 draws of the global sheet resistances, each trimmed at 37.5 degC
spread: kit
	$(PYTHON) -m vinebridge.bridge.spread --netlist $(C_NETLIST) --draws 200 --jobs 3 \
	    --work build/spread/c --out data/process_spread.csv
	$(PYTHON) -m vinebridge.bridge.spread --plot data/process_spread.csv \
	    doc/plots/process_spread.png

# the shortest benches at the crossings of corner, supply and temperature
crossings: kit
	$(SIGNOFF) extract signoff/primitives.toml --out build/crossings/extract \
	    --to build/crossings/extracted switch_pair switch_gate
	$(PYTHON) -m vinebridge.crossings --netlist $(C_NETLIST) --netlist-rc $(RC_NETLIST) \
	    --switch-cells build/crossings/extracted --work build/crossings --jobs 2 \
	    --out data/crossings.csv

# the floorplan picture of the datasheet, from the built block
picture:
	$(PYTHON) -m vinebridge.bridge.picture build/gds/wheatstone_bridge.gds \
	    doc/floorplan.png --width 1400

signoff: kit
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
