# =============================================================================
# Makefile : ATALF build, benches and tests
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/atalf.toml
CORNER   ?= tt

.PHONY: all response caps check-caps pytest test signoff bench clean

# -----------------------------------------------------------------------------
# Typical response
# -----------------------------------------------------------------------------
all: response

response:
	$(SIGNOFF) sim $(CONFIG) response --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Generated capacitor section
# -----------------------------------------------------------------------------
caps:
	$(PYTHON) circuits/atalf_scnet_design.py --write

check-caps:
	$(PYTHON) circuits/atalf_scnet_design.py --check

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: check-caps pytest signoff

clean:
	rm -rf build
