# -----------------------------------------------------------------------------
# Makefile
# Main job, tests and design-check runs of labsqd
# -----------------------------------------------------------------------------

CONFIG   := signoff/labsqd.toml
VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
STAMP    := $(VENV)/installed
SIM      := signoff sim $(CONFIG)
RUNS     := build/signoff

# The post scripts run as python3, so the environment's own comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all transfer test pytest signoff window drift-corners crossed port a1-rail clean

# ---------------------------------------------------------------- python environment
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $(STAMP)

# ---------------------------------------------------------------- main job
all: transfer

transfer: $(STAMP)
	$(SIM) transfer_low --corner typ
	$(SIM) transfer_high --corner typ
	$(PYTHON) -m measure.plot $(RUNS) doc/transfer_typ.png

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	cat signoff/pending; exit $$status

# ---------------------------------------------------------------- design checks
# Output window over mismatch at both cold corners and both reference ends
window: $(STAMP)
	mkdir -p build
	for corner in slow_cold fast_cold; do \
	    $(SIM) window --corner $$corner --samples 20 --at vref=0.88,0.90 | tee build/window_$$corner.log; \
	done

# First op-amp against the rail: row a1_rail at its own corner, supply, reference and samples
a1-rail: $(STAMP)
	mkdir -p build
	$(SIM) rail | tee build/a1_rail.log

# Drift over mismatch at the corners that CI runs without samples
drift-corners: $(STAMP)
	mkdir -p build
	for corner in slow_hot slow_cold fast_cold fast_hot; do \
	    $(SIM) drift --corner $$corner --samples 20 --out build/drift/$$corner | tee build/drift_$$corner.log; \
	done

# Each block's shortest benches at the crossings of the corner ranges
crossed: $(STAMP)
	mkdir -p build
	signoff sim signoff/crossed/labsqd_crossed.toml startup stability rail window \
	    --out build/crossed | tee build/crossed.log

# Return loss and base drive at 61.5 GHz
port: $(STAMP)
	mkdir -p build
	$(SIM) port --corner typ | tee build/port.log

clean:
	rm -rf build
