# -----------------------------------------------------------------------------
# Makefile
# Main job, tests and design-check runs of labsqd
# -----------------------------------------------------------------------------

SHELL         := bash
.SHELLFLAGS   := -eo pipefail -c
.DELETE_ON_ERROR:

CONFIG   := signoff/labsqd.toml
CROSSED  := signoff/crossed/labsqd_crossed.toml
VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
STAMP    := $(VENV)/installed
JOBS     ?= $(shell nproc)
SAMPLES  ?= 20
SIM      := signoff sim $(CONFIG) -j $(JOBS)
LEAVES   ?= core pair bias stage_a1 stage_a2 gain

# Cells whose floating metal stays in the merged netlist (layout/merge.py)
FLOATING_KEPT := gain

# Runs are named by their commit alone, so tags are left out of the name
RUN_NAME  = $$(git describe --always --dirty --abbrev=7 --exclude='*' 2>/dev/null || echo "an unknown commit")

export PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

# The post scripts run as python3, so the environment's own comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Bench runner: prints the start, the end and the elapsed seconds of one
# command, and copies its output to the log named first. A failing command
# fails the recipe through pipefail.
TIMED = timed() { \
    local log=$$1; shift; local start=$$(date +%s); \
    echo "make: started $$(date '+%F %T'): $$*"; \
    "$$@" | tee "$$log" || { echo "make: failed $$(date '+%F %T') after $$(( $$(date +%s) - start )) s: $$*" >&2; return 1; }; \
    echo "make: ended $$(date '+%F %T') after $$(( $$(date +%s) - start )) s: $$*"; \
}; timed

.DEFAULT_GOAL := all

.PHONY: all kit transfer doc-transfer doc-layout test pytest signoff layout extraction curves datasheet window drift-corners drift-split drift-high-supply supply-spread crossed port a1-rail chain overload noise-table load-trade clean

# ---------------------------------------------------------------- kit
# Every target that reads the kit checks it first, before any build output
# is deleted
kit:
	@for path in $(KIT) $(MAGICRC) $(KIT)/libs.tech/ngspice; do \
	    test -e "$$path" || { \
	        echo "make: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT): $$path was not found." >&2; \
	        echo "make: set PDK_ROOT to the folder that holds ihp-sg13g2 (default /opt/pdk). Nothing under build/ was deleted." >&2; \
	        exit 1; }; \
	done

# ---------------------------------------------------------------- python environment
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $(STAMP)

# ---------------------------------------------------------------- main job
all: transfer

# Both staircases run side by side at the typical corner
transfer: kit $(STAMP) extraction
	mkdir -p build/transfer
	echo "$(RUN_NAME)" > build/transfer/commit
	@$(TIMED) build/transfer/transfer.log $(SIM) transfer_low transfer_high --corner typ --out build/transfer/runs
	$(PYTHON) -m measure.plot build/transfer/runs build/transfer_typ.png "make on commit $$(cat build/transfer/commit)"
	@echo "make: plot written to build/transfer_typ.png"

# The committed plot, from the last main job
doc-transfer:
	test -s build/transfer_typ.png || { echo "make: no build/transfer_typ.png; run make first" >&2; exit 1; }
	cp build/transfer_typ.png doc/transfer_typ.png

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: kit $(STAMP) extraction
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	cat signoff/pending; exit $$status

# ---------------------------------------------------------------- layout
# Magic writes no EXTBlock over rppd, so extblock.py adds it to each GDS
layout: kit
	mkdir -p build/layout
	for cell in $(LEAVES); do \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 < /dev/null; \
	    test -s build/layout/$$cell.gds || { echo "layout: no GDS for $$cell, see build/layout/$$cell.log" >&2; exit 1; }; \
	done
	$${PYTHON_EXE:-python3} layout/extblock.py $(foreach cell,$(LEAVES),build/layout/$(cell).gds)

# Extraction for the models configuration, with its MOS fingers merged
extraction: layout
	signoff extract signoff/labsqd_layout.toml $(LEAVES)
	for cell in $(LEAVES); do \
	    keep=$$(case " $(FLOATING_KEPT) " in *" $$cell "*) echo --keep-floating;; esac); \
	    python3 layout/merge.py $$keep build/extracted/$$cell.spice build/layout/$$cell.merged.spice netlist/$$cell.spice; \
	done

# Pictures of the drawn cells, each naming its commit
doc-layout: layout
	run="$(RUN_NAME)"; for cell in $(LEAVES); do \
	    $${PYTHON_EXE:-python3} layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png "make doc-layout on commit $$run"; \
	done

# ---------------------------------------------------------------- model records
# Model fitted at the five corners, each at -20, 27 and 85 C, with the full
# transfer from -50 to 0 dBm and the noise density
curves: kit $(STAMP) extraction
	mkdir -p build/curves
	echo "$(RUN_NAME)" > build/curves/commit
	@for corner in typ slow_hot slow_cold fast_cold fast_hot; do \
	    $(TIMED) build/curves/$$corner.log $(SIM) curves --corner $$corner --at temp=-20,27,85 --out build/curves/$$corner; \
	done

# Datasheet plots and corner table from the model curves
datasheet: $(STAMP)
	test -s build/curves/commit || { echo "make: no model curves under build/curves; run make curves first" >&2; exit 1; }
	$(PYTHON) -m measure.datasheet build/curves doc "make curves on commit $$(cat build/curves/commit)" | tee build/curves/table.txt

# ---------------------------------------------------------------- design checks
# Output window over mismatch at both cold corners and both reference ends,
# fast_cold first, where the collector and the zero input come closest to
# their limits
window: kit $(STAMP) extraction
	mkdir -p build/window
	@for corner in fast_cold slow_cold; do \
	    $(TIMED) build/window/$$corner.log $(SIM) window --corner $$corner --samples $(SAMPLES) --at vref=0.88,0.90 --out build/window/$$corner; \
	done

# First op-amp against the rail: row a1_rail at its own corner, supply, reference and samples
a1-rail: kit $(STAMP) extraction
	mkdir -p build/a1_rail
	@$(TIMED) build/a1_rail/rail.log $(SIM) rail --out build/a1_rail/runs

# Drift over mismatch at the corners that CI runs without samples, and at
# slow and cold at the top of the supply, where A1 sits highest
drift-corners: drift-high-supply
	@for corner in slow_hot slow_cold fast_cold fast_hot; do \
	    $(TIMED) build/drift/$$corner.log $(SIM) drift --corner $$corner --samples $(SAMPLES) --out build/drift/$$corner; \
	done

# Zero-input drift parted into the core's and the op-amps' shares
drift-split: kit $(STAMP) extraction
	mkdir -p build/drift_split
	@$(TIMED) build/drift_split/split.log $(SIM) drift_split --out build/drift_split/runs

drift-high-supply: kit $(STAMP) extraction
	mkdir -p build/drift
	@$(TIMED) build/drift/slow_cold_1v32.log $(SIM) drift --corner slow_cold --at vdd=1.32 --samples $(SAMPLES) --out build/drift/slow_cold_1v32

# Zero-input shift over the supply range, over mismatch at typ
supply-spread: kit $(STAMP) extraction
	mkdir -p build/supply
	@$(TIMED) build/supply/typ.log $(SIM) supply --corner typ --samples $(SAMPLES) --out build/supply/typ

# Each block's shortest benches at the crossings of the corner ranges
crossed: kit $(STAMP) extraction
	mkdir -p build/crossed
	@$(TIMED) build/crossed/crossed.log signoff sim $(CROSSED) -j $(JOBS) startup stability rail window step --out build/crossed/runs

# Square-law current into COLD read through both staircases, at typ and slow_hot
chain: kit $(STAMP) extraction
	mkdir -p build/chain
	@$(TIMED) build/chain/chain.log $(SIM) chain --corner typ,slow_hot --out build/chain/runs

# Output through a 0 dBm burst and its return to zero input
overload: kit $(STAMP) extraction
	mkdir -p build/overload
	@$(TIMED) build/overload/overload.log $(SIM) overload --out build/overload/runs

# Return loss and base drive at 61.5 GHz
port: kit $(STAMP) extraction
	mkdir -p build/port
	@$(TIMED) build/port/port.log $(SIM) port --corner typ --out build/port/runs

# Output noise at 1 MHz by device group. This and the load trade name the
# schematic's devices, so they run on the schematic.
noise-table: kit $(STAMP)
	mkdir -p build/load_noise
	@for corner in typ slow_hot; do \
	    $(TIMED) build/load_noise/$$corner.log $(SIM) load_noise --schematic --corner $$corner --out build/load_noise/$$corner; \
	done

# Load trade: conductance, hold pole, carrier steps, zero-input spread over mismatch
load-trade: kit $(STAMP)
	mkdir -p build/load_trade
	@for corner in typ slow_hot slow_cold fast_cold fast_hot; do \
	    $(TIMED) build/load_trade/op_$$corner.log $(SIM) load_op --schematic --corner $$corner --out build/load_trade/op_$$corner; \
	    $(TIMED) build/load_trade/step_$$corner.log $(SIM) load_step --schematic --corner $$corner --out build/load_trade/step_$$corner; \
	done
	@$(TIMED) build/load_trade/zero_fast_hot.log $(SIM) load_zero --schematic --corner fast_hot --samples 20 --out build/load_trade/zero

clean:
	rm -rf build
