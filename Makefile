# PopHit build and run targets

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build

.PHONY: setup all sequencer tables sizing test run crossings layout record-rows

all: sequencer tables layout

# Python packages that the scripts and tests import, installed again when the list changes
SETUP_STAMP := $(BUILD)/setup.stamp

setup: $(SETUP_STAMP)

# A Debian system Python refuses pip without PIP_BREAK_SYSTEM_PACKAGES, and older pips ignore it.
$(SETUP_STAMP): requirements.txt
	PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --no-cache-dir -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

sequencer: $(BUILD)/rtl/sequencer.vvp

# The sequencer as ngspice's d_cosim runs it (Icarus, through ivlng)
$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/rtl/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# gm/ID, inverter and StrongARM delay tables, written to build/sizing
TABLES := $(BUILD)/sizing/nmos_L2.csv $(BUILD)/sizing/inverter_delay.csv $(BUILD)/sizing/strongarm_delay_tt.csv

tables: $(TABLES)

$(TABLES): | $(SETUP_STAMP)

$(BUILD)/sizing/nmos_L2.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py

$(BUILD)/sizing/inverter_delay.csv: sizing/inverter_delay.py
	$(PYTHON) sizing/inverter_delay.py

$(BUILD)/sizing/strongarm_delay_tt.csv: sizing/strongarm_delay.py spice/latch.sp spice/stage2.sp
	$(PYTHON) sizing/strongarm_delay.py

# The discriminator core's GDS, from the kit's PCells through PYTHON_EXE's klayout module
layout: $(BUILD)/layout/pophit_disc_core.gds

$(BUILD)/layout/pophit_disc_core.gds: layout/disc_core.py layout/pcells.py | $(SETUP_STAMP)
	$(PYTHON) layout/disc_core.py

# The committed picture of the core in doc/
doc/disc_core_layout.png: $(BUILD)/layout/pophit_disc_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py

# every block's sizing script, from the tables
sizing: tables
	for script in sizing/size_*.py; do $(PYTHON) $$script || exit 1; done

test: setup all $(BUILD)/rtl/sequencer_tb.vvp
	vvp -n $(BUILD)/rtl/sequencer_tb.vvp | grep -q '^PASS'
	$(PYTHON) -m pytest -q tests

# Whole channel at the typical corner, with its decisions
CHAIN_OUT := $(BUILD)/signoff/pophit.sim.chain
run: setup all
	signoff sim signoff/pophit.toml chain --corner tt --samples 0 --out $(CHAIN_OUT) > $(BUILD)/run.txt \
	  || { cat $(BUILD)/run.txt; exit 1; }
	grep '^row' $(BUILD)/run.txt
	grep -E '^(hit_row|input_mv|flag_errors|wrong_decisions|wakeup_us|ivdd_avg_ua)' $(CHAIN_OUT)/spec/chain/tt/run.log

# Every bench once at each crossing of the specification's ranges, tabulated in doc/crossings.md
crossings: setup all
	$(PYTHON) tools/crossings.py

# The whole channel through 200 seeded random rows at tt, ss_cold and ff_hot, recorded in doc/rows_record.md
record-rows: setup all
	$(PYTHON) tools/record_rows.py
