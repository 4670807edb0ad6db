# ----------------------------------------------------------------------------
# Makefile    build, simulation and test targets of llanotune
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout extracted picture gmid sim flow curves linearity crossings loop-crossings test pytest signoff pending clean

all: cosim

include Makefile.logic

# ============================================================================
# Generated netlists
# ============================================================================
netlists:
	$(PYTHON) tools/gen_bias_dac.py cells/bias_dac.spice
	$(PYTHON) tools/gen_ota_fast.py cells/ota_core_fast.spice
	$(PYTHON) tools/gen_core.py cells/core.spice

# ============================================================================
# Layout of the core, GDS and LVS schematic into build/layout
# ============================================================================
layout:
	$(PYTHON) layout/core.py

# Magic's netlist through the analog configuration, then its fingers merged
# for the whole-circuit benches
extracted: layout
	signoff extract signoff/core.toml core
	$(PYTHON) tools/reduce_extracted.py build/extracted/core.spice build/extracted/core_reduced.spice

# the committed picture of the layout, remade by hand after a layout change
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/layout-core.png

# ============================================================================
# Sizing tables
# ============================================================================
gmid:
	$(PYTHON) tools/gmid.py --corner tt --temp 27
	$(PYTHON) tools/gmid.py --corner ss --temp -40
	$(PYTHON) tools/gmid.py --corner ff --temp 85

# ============================================================================
# Whole circuit at the typical corner
# ============================================================================
sim: cosim extracted
	signoff sim signoff/llanotune.toml loop --corner tt --samples 0

# ============================================================================
# Stock OpenROAD flow of cal_ctrl into build/flow
# ============================================================================
flow:
	$(PYTHON) flow/run.py

# ============================================================================
# Datasheet curves and the linearity record, outside CI
# ============================================================================
# both need matplotlib (python3 -m pip install matplotlib)
curves: cosim extracted
	$(PYTHON) tools/plot_responses.py --simulate
	$(PYTHON) tools/plot_noise.py --simulate

linearity: cosim extracted
	$(PYTHON) tools/linearity.py --simulate

# ============================================================================
# Crossings of the specification's ranges, outside CI
# ============================================================================
crossings: cosim extracted
	signoff run crossings/crossings.toml -j 2

# the whole loop at every crossing of supply and temperature, 27 runs
loop-crossings: cosim extracted
	signoff run crossings/loop.toml -j 6

# ============================================================================
# Tests
# ============================================================================
# pending is printed whatever the verdict, and the verdict is kept
test: cosim pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim extracted
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
