# efslice: cells, views and sign-off
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CELLS := inv_4 nand3_2 nor2_2 a22oi_2 o21ai_2 a21oai_2
SIGNOFF := signoff/efslice.toml
EXTRACTED := $(CELLS:%=build/extracted/efslice__%.spice)

.PHONY: all views build gds check test pn_check effort effort_run signoff signoff_run cell clean

# views, and the effort page from their extracted netlists
all: views
	$(MAKE) --no-print-directory effort_run
	cp build/effort/effort.md doc/effort.md

$(VENV)/installed: pyproject.toml
	$(PYTHON) efslice/python_version.py
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# views into build/ and the committed copies under cells/
views: $(VENV)/installed
	$(BIN)/efslice build $(CELLS) --update

# views into build/ only, for sign-off against the committed copies
build: $(VENV)/installed
	$(BIN)/efslice build $(CELLS)

# GDS alone, for the fault builds. python -m takes the package from this folder, which the
# installed command would not.
gds:
	$(BIN)/python -m efslice layout $(CELLS)

cell: $(VENV)/installed
	$(BIN)/efslice build $(CELL) --update

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

pn_check: $(VENV)/installed
	$(BIN)/python -m efslice.pn_ratio --check

# g and p of every cell, fitted from ngspice on the extracted netlists, into build/effort/
effort: build
	$(MAKE) --no-print-directory effort_run

effort_run:
	signoff extract $(SIGNOFF)
	$(BIN)/python -m efslice.effort_bench --netlist $(EXTRACTED) --table build/effort/effort.md

signoff: build
	$(MAKE) --no-print-directory signoff_run

signoff_run:
	signoff run $(SIGNOFF)

# each stage prints its wall time, for the CI budget
check: $(VENV)/installed
	@for stage in test pn_check build effort_run signoff_run; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
