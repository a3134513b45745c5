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

.DEFAULT_GOAL := all

.PHONY: all transfer test pytest signoff layout extraction curves datasheet window drift-corners crossed port a1-rail chain overload noise-table load-trade clean

# ---------------------------------------------------------------- python environment
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $(STAMP)

# ---------------------------------------------------------------- main job
all: transfer

transfer: $(STAMP) extraction
	$(SIM) transfer_low transfer_high --corner typ
	$(PYTHON) -m measure.plot $(RUNS) doc/transfer_typ.png "make on commit $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) extraction
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	cat signoff/pending; exit $$status

# ---------------------------------------------------------------- layout
# Magic writes no EXTBlock over rppd, so extblock.py adds it to each GDS
layout:
	mkdir -p build/layout
	@export PDK_ROOT=$${PDK_ROOT:-/opt/pdk}; for cell in core pair; do \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	        layout/$$cell.tcl > build/layout/$$cell.log 2>&1 < /dev/null; \
	    test -s build/layout/$$cell.gds || { echo "layout: no GDS for $$cell, see build/layout/$$cell.log" >&2; exit 1; }; \
	done
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/core.gds build/layout/pair.gds

# Extraction for the models configuration, with its MOS fingers merged
extraction: layout
	signoff extract signoff/labsqd_layout.toml core pair
	for cell in core pair; do python3 layout/merge.py build/extracted/$$cell.spice build/layout/$$cell.merged.spice; done

# ---------------------------------------------------------------- model records
# Model fitted at the five corners, each at -20, 27 and 85 C, with the full
# transfer from -50 to 0 dBm and the noise density
curves: $(STAMP) extraction
	mkdir -p build/curves
	for corner in typ slow_hot slow_cold fast_cold fast_hot; do \
	    rm -rf build/curves/$$corner; \
	    $(SIM) curves --corner $$corner --at temp=-20,27,85 --out build/curves/$$corner | tee build/curves/$$corner.log; \
	done

# Datasheet plots and corner table from the model curves
datasheet: $(STAMP)
	$(PYTHON) -m measure.datasheet build/curves doc "make curves on commit $$(git rev-parse --short HEAD)" | tee build/curves/table.txt

# ---------------------------------------------------------------- design checks
# Output window over mismatch at both cold corners and both reference ends
window: $(STAMP) extraction
	mkdir -p build
	for corner in slow_cold fast_cold; do \
	    $(SIM) window --corner $$corner --samples 20 --at vref=0.88,0.90 | tee build/window_$$corner.log; \
	done

# First op-amp against the rail: row a1_rail at its own corner, supply, reference and samples
a1-rail: $(STAMP) extraction
	mkdir -p build
	$(SIM) rail | tee build/a1_rail.log

# Drift over mismatch at the corners that CI runs without samples
drift-corners: $(STAMP) extraction
	mkdir -p build
	for corner in slow_hot slow_cold fast_cold fast_hot; do \
	    $(SIM) drift --corner $$corner --samples 20 --out build/drift/$$corner | tee build/drift_$$corner.log; \
	done

# Each block's shortest benches at the crossings of the corner ranges
crossed: $(STAMP)
	mkdir -p build
	signoff sim signoff/crossed/labsqd_crossed.toml startup stability rail window \
	    --out build/crossed | tee build/crossed.log

# Square-law current into COLD read through both staircases, at typ and slow_hot
chain: $(STAMP) extraction
	mkdir -p build
	$(SIM) chain --corner typ,slow_hot --out build/chain | tee build/chain.log

# Output through a 0 dBm burst and its return to zero input
overload: $(STAMP) extraction
	mkdir -p build
	$(SIM) overload --out build/overload | tee build/overload.log

# Return loss and base drive at 61.5 GHz
port: $(STAMP) extraction
	mkdir -p build
	$(SIM) port --corner typ | tee build/port.log

# Output noise at 1 MHz by device group. This and the load trade name the
# schematic's devices, so they run on the schematic.
noise-table: $(STAMP)
	mkdir -p build
	for corner in typ slow_hot; do \
	    $(SIM) load_noise --schematic --corner $$corner --out build/load_noise/$$corner | tee build/load_noise_$$corner.log; \
	done

# Load trade: conductance, hold pole, carrier steps, zero-input spread over mismatch
load-trade: $(STAMP)
	mkdir -p build
	for corner in typ slow_hot slow_cold fast_cold fast_hot; do \
	    $(SIM) load_op --schematic --corner $$corner --out build/load_trade/op_$$corner | tee build/load_op_$$corner.log; \
	    $(SIM) load_step --schematic --corner $$corner --out build/load_trade/step_$$corner | tee build/load_step_$$corner.log; \
	done
	$(SIM) load_zero --schematic --corner fast_hot --samples 20 --out build/load_trade/zero | tee build/load_zero_fast_hot.log

clean:
	rm -rf build
