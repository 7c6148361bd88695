# =============================================================================
# Makefile : ATALF build, benches and tests
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/atalf.toml
CORNER   ?= tt

.PHONY: all response caps check-caps layout pytest test signoff bench clean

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
# Drawn op-amp with its CMFB
# -----------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/atalf_amp.py --png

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
