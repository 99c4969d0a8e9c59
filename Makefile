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

clean:
	rm -rf build

.PHONY: crossings mismatch-ss-cold

# Run the shortest bench of each block at the corner crossings, outside CI, into doc/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py

# Run 30 fixed-seed mismatch samples at ss_cold, outside CI, into doc/mismatch_ss_cold.md
mismatch-ss-cold: layout
	$(PYTHON) scripts/mismatch_ss_cold.py

.PHONY: layout

# Draw helquad_core into build/gds/helquad_core.gds
layout: deps
	$(PYTHON) scripts/layout_core.py
