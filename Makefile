# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off entry points
# ---------------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CONFIGS  := signoff/primitives.toml

.PHONY: all views test pytest signoff clean

# ---------------------------------------------------------------- build
all:
	$(PYTHON) -m vinebridge.build --out build

# refresh the committed schematics and symbols from the last build
views: all
	cp build/xschem/*.sym build/xschem/*.sch xschem/

# ---------------------------------------------------------------- test
# each stage is timed for the CI record
test:
	@for stage in all pytest signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@echo "---------------- signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
