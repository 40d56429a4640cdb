# ==============================================================================
# Makefile: build, column bench at tt, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: all setup rtl layout column test pytest signoff pending crossings flow plots clean

all: rtl layout column

# ---- set-up ------------------------------------------------------------------
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	@for tool in ngspice verilator g++ iverilog vvp yosys openroad sta $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

# ---- search logic for co-simulation ------------------------------------------
# Verilator through ngspice's vlnggen script, not Icarus: ngspice 45's Icarus
# shim hands control between its two threads on bare condition variables and
# deadlocks in about one run in three. vlnggen names its library after the
# first .v file; with .sv sources it writes ".so", renamed here.
rtl: $(BUILD)/rtl/sar_trim_cosim.so

$(BUILD)/rtl/sar_trim_cosim.so: rtl/sar_trim.sv rtl/sar_trim_cosim.sv
	@rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen ../../rtl/sar_trim_cosim.sv ../../rtl/sar_trim.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	mv $(BUILD)/rtl/.so $@

# ---- drawn sense amplifier core ------------------------------------------------
layout: $(BUILD)/layout/sa_core.gds

$(BUILD)/layout/sa_core.gds: layout/sa_core.py
	@mkdir -p $(BUILD)/layout
	$(PYTHON) layout/sa_core.py $@

# ---- column bench at tt ------------------------------------------------------
column: setup rtl layout
	$(SIGNOFF) sim signoff/column.toml column --corner tt

# ---- tests and sign-off ------------------------------------------------------
# Both configurations run whatever the first one's verdict, and the pending
# list is printed; make test then exits with the worse status.
CONFIGS := signoff/column.toml signoff/sa_core.toml

test: setup rtl layout pytest
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; done; \
	  $(MAKE) --no-print-directory pending; exit $$status

pytest: setup rtl layout
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: open rows, cells and faults ----"
	@cat signoff/pending

# ---- search logic through the stock flow, into build/flow ------------------------
flow:
	flow/run.sh

# ---- datasheet plots from the last sign-off run of column.toml --------------------
plots: setup
	$(PYTHON) doc/plots.py $(BUILD)/signoff/column

# ---- crossings, outside CI ---------------------------------------------------
# Each block's shortest bench once at the crossings of the ranges; every
# corner runs even after a failure, and the record keeps what each printed.
CROSSINGS := ss_cold_rc_typ ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high ff_hot_rc_high_low_vdd

crossings: setup rtl layout
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  command="$(SIGNOFF) sim benches/crossings.toml cell dac dac_cal decide read --corner $$corner"; \
	  echo "---- $$corner: $$command" | tee -a $(BUILD)/crossings/record.txt; \
	  $$command --out $(BUILD)/crossings/$$corner > $(BUILD)/crossings/$$corner.log 2>&1 || status=1; \
	  grep -v -E "^dac (read|cal) entry" $(BUILD)/crossings/$$corner.log | tee -a $(BUILD)/crossings/record.txt; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
