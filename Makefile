# efslice: cells, views and sign-off
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CELLS := inv_4 nand3_2 nor2_2 a22oi_2 o21ai_2 a21oai_2
SIGNOFF := signoff/efslice.toml

.PHONY: all views build gds check test pn_check signoff cell clean

all: views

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

signoff: build
	signoff run $(SIGNOFF)

# each stage prints its wall time, for the CI budget
check: $(VENV)/installed
	@for stage in test pn_check signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
