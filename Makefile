# ------------------------------------------------------------------
# Makefile : build and sign off the lowtide library
# ------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CELLS       ?=

.PHONY: all venv cells views test unit signoff clean

all: cells

# ==================================================================
# Python environment
# ==================================================================

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	# laygo2 is optional: without it the generators draw with plain gdstk
	$(PYTHON) -m pip install --quiet -e '.[laygo2]' || \
		echo "make: laygo2 did not install; cells are drawn with plain gdstk"
	touch $@

venv: $(VENV)/.installed

# ==================================================================
# Views
# ==================================================================

cells: venv
	$(PYTHON) -m lowtide.build $(CELLS)

# refresh the committed LEF from the last build
views: cells
	cp build/lef/*.lef lef/

# ==================================================================
# Tests and sign-off
# ==================================================================

unit: venv
	$(PYTHON) -m pytest -q

signoff: cells
	$(PYTHON) -m lowtide.check_template build/gds/*.gds
	signoff run signoff/lowtide.toml

test: unit signoff

clean:
	rm -rf build
