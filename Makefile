# helquad

PYTHON ?= python3
CORNER ?= tt

.PHONY: all function deps test signoff bench clean

# Run the function bench at one corner
all: function

function: layout
	signoff sim signoff/helquad.toml function --corner $(CORNER)

# Run one bench, for example make bench BENCH=tuning CORNER=ss_cold
bench: layout
	signoff sim signoff/helquad.toml $(BENCH) --corner $(CORNER)

# Install the Python packages where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout

test: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/helquad_core.toml
	signoff run signoff/helquad.toml
	signoff run signoff/helquad_crossings.toml

clean:
	rm -rf build

.PHONY: crossings mismatch-slow mismatch-split model-records core-wiring

# Run the shortest bench of each block and the tuning bench at the corner crossings, outside CI,
# into doc/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py

# Run 30 fixed-seed mismatch samples at ss_cold and at ss_hot, outside CI, into doc/mismatch_slow.md
mismatch-slow: layout
	$(PYTHON) scripts/mismatch_slow.py

# Rerun mismatch samples with one block, and at ss_hot one limiter stage, at a time, outside CI,
# into doc/mismatch_split.md
mismatch-split: layout
	$(PYTHON) scripts/mismatch_split.py

# Sweep the model over band and RC spread at every corner and draw 10,000 mismatch samples
# at tt, outside CI, into doc/model_records.md
model-records: layout
	$(PYTHON) scripts/model_records.py

# Extract the drawn core and tabulate its wiring against the budgets into doc/core_wiring.md
core-wiring: layout
	$(PYTHON) scripts/core_wiring.py

.PHONY: layout

# Draw helquad_core into build/gds/helquad_core.gds
layout: deps
	$(PYTHON) layout/core.py

.PHONY: plots plot-deps

# Draw the datasheet's plots into doc/img from signoff run folders, outside CI,
# for example make plots PLOT_BUILDS="build/plots/sim_quadrature_tt build/plots/sim_model_tt"
PLOT_BUILDS ?= build/signoff/helquad build/signoff/helquad_crossings

plots: deps plot-deps
	$(PYTHON) scripts/plots.py $(addprefix --build ,$(PLOT_BUILDS))

# Install matplotlib where it is missing
plot-deps:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
