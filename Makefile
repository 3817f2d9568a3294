# ------------------------------------------------------------------
# Makefile : build and sign off the lowtide library
# ------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CELLS       ?=

.PHONY: all venv cells extract lib views block test unit signoff clean


all: lib block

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
	$(PYTHON) -m lowtide.layout.build $(CELLS)

# extracted netlists of the cells with signal pins (signoff extracts), and
# of the kit inverter that the hdchain bench is counted against
extract: cells
	signoff extract signoff/lowtide.toml $$($(PYTHON) -m lowtide.layout.cells --logic) sky130_fd_sc_hd__inv_1
	@echo "make: extract done at $$(date +%T)"

# Liberty at each corner of signoff/lowtide.limits.toml, then the Verilog
# specify blocks from the tt corner's library
lib: extract
	$(PYTHON) -m lowtide.views.characterise
	$(PYTHON) -m lowtide.views.specify --corner tt build/lib verilog build/verilog
	@echo "make: lib done at $$(date +%T)"

# refresh the committed views from the last build
views: lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ==================================================================
# Routed block
# ==================================================================

# lowtide_shift placed and routed by OpenROAD and streamed by KLayout,
# all in build/block
block: lib
	$(PYTHON) flow/run.py --block-dir build/block
	@echo "make: block done at $$(date +%T)"

# ==================================================================
# Tests and sign-off
# ==================================================================

unit: lib block
	$(PYTHON) -m pytest -q
	@echo "make: unit done at $$(date +%T)"

# the row-template check takes every cell of the registry from build/gds;
# hvtp.3 and hvtp.4, which the kit deck that signoff runs leaves out, run on
# the cells abutted in pairs and on the routed block
signoff: lib block
	$(PYTHON) -m lowtide.layout.check_template --gds build/gds
	$(PYTHON) -m lowtide.layout.check_hvtp --gds build/gds --block build/block/lowtide_shift.gds
	signoff run signoff/lowtide.toml
	@echo "make: signoff done at $$(date +%T)"

test: unit signoff

clean:
	rm -rf build
