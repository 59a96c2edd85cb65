# Aurbit: metastability entropy-source macro on IHP SG13G2.
#   make          simulate the whole macro at typical and print its figures
#   make gds      draw the core's layout (layout/core.py) into build/gds/
#   make pex      trim_bank's extraction with parallel units merged (tools/reduce.py),
#                 which the macro's benches simulate
#   make check    build from source (GDS and trim_bank's merged extraction
#                 included), run pytest and the project's
#                 own layout rules (layout/rules.py), run `signoff run` on every
#                 configuration in signoff/, then print signoff/pending
#   make tables   rerun the gm/ID and delay sweeps into tools/tables/
#   make crossings  each block's shortest bench at the crossing corners (outside CI),
#                 into docs/crossings.md
#   make settle   trim settling in the clocked macro at tt, slow_cold, fast_hot (outside CI),
#                 into docs/settling.md
#   make biasstate  the trim bank's bias state in the macro's and the command
#                 benches' circuits at three corners (outside CI), docs/bias_state.md
#   make plots    the README's plots from the last signoff run (build/signoff/aurbit)
# Each target does its own set-up (a Python venv in .venv from requirements.txt).
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml signoff/crossings.toml signoff/settle.toml,$(CONFIGS))
# the Python that has KLayout's module (layout/rules.py and its tests)
PYTHON_EXE ?= python3
export PYTHON_EXE
# the drawn blocks (layout/core.py writes build/gds/<block>.gds for each)
DRAWN := capture_ddr latch_nand latch_nor trim_bank

.PHONY: biasstate pex crossings settle all macro check venv tools-check tables sizes test gds rules signoff pending plots clean

all: macro

macro: tools-check pex
	signoff sim signoff/aurbit.toml macro --corner tt

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# every tool the flow calls must be here: a missing one fails, it is never skipped
tools-check:
	@for t in signoff ngspice $(PYTHON); do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

# the committed gm/ID and delay tables are rebuilt from ngspice and compared (0.5 %)
tables: venv tools-check
	$(VPY) tools/gmid.py

sizes: venv tools-check
	$(VPY) tools/gmid.py --check
	$(VPY) tools/size.py

test: venv
	$(VPY) -m pytest -q tests

# the drawn blocks, from the one layout script
gds: venv
	$(VPY) layout/core.py build/gds

# trim_bank's extraction with its parallel units merged, which the macro's
# benches simulate (signoff/aurbit.toml)
pex: gds tools-check
	signoff extract signoff/trim_bank.toml trim_bank
	mkdir -p build/pex
	$(PYTHON) tools/reduce.py build/extracted/trim_bank.spice build/pex/trim_bank.spice

# the project's own measurement of LU.b and the wide-line spacing rules
# (a missing tool fails, as in tools-check)
rules: gds
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }
	@set -e; for b in $(DRAWN); do echo "$(PYTHON_EXE) layout/rules.py build/gds/$$b.gds $$b"; $(PYTHON_EXE) layout/rules.py build/gds/$$b.gds $$b; done

signoff: tools-check
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: gds pex sizes test rules signoff pending

plots: venv
	$(VPY) tools/plots.py

# outside CI: supply and temperature against the process (signoff/crossings.toml)
crossings: tools-check pex
	$(PYTHON) tools/crossings.py --jobs $${JOBS:-2}

# outside CI: trim settling in the macro's circuit (signoff/settle.toml, tools/settle.py)
settle: tools-check pex
	$(PYTHON) tools/settle.py record

clean:
	rm -rf build $(VENV)

# the trim bank's bias state (design review R31, R36), outside CI
biasstate: tools-check pex
	signoff sim signoff/dev_biasstate.toml biasstate --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/dev_biasstate
	$(PYTHON) tools/biasstate.py --table build/signoff/dev_biasstate > docs/bias_state.md
