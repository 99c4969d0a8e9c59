# helquad

PYTHON ?= python3
CORNER ?= tt

.PHONY: all function deps test signoff bench clean

# Run the function bench at one corner
all: function

function:
	signoff sim signoff/helquad.toml function --corner $(CORNER)

# Run one bench, for example make bench BENCH=tuning CORNER=ss_cold
bench:
	signoff sim signoff/helquad.toml $(BENCH) --corner $(CORNER)

# Install the test packages where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/helquad.toml

clean:
	rm -rf build
