# sinew-boost build, simulation and sign-off

CONFIG ?= signoff/sinew_boost.toml
CORNER ?= tt
TEMP ?=
VA ?= 0.9
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CORNER_NAME_tt = tt
CORNER_NAME_ss = ss_cold
CORNER_NAME_ff = ff_hot
CORNER_NAME_sf = sf_cold
CORNER_NAME_fs = fs_hot
corner_name = $(or $(CORNER_NAME_$(CORNER)),$(CORNER))
at_list = va=$(VA)$(if $(TEMP), --at temp=$(TEMP))

GENERATED = cells/row_decoder.sp cells/sinew_boost.sp benches/wire_loads.inc benches/macro_stimulus.inc benches/active_stimulus.inc benches/standby.sp

.PHONY: all setup rtl generated layout layout-plot lvs sim margins crossings model-check model-sweep datasheet test pytest signoff pending clean

all: rtl generated layout

setup:
	bash scripts/setup.sh

# Compile the calibration logic for d_cosim
rtl: build/rtl/cal_ctrl_cosim.vvp

build/rtl/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Regenerate the regular netlists and stimuli from their scripts
generated: scripts/make_row_decoder.py scripts/make_top.py scripts/make_stimulus.py scripts/make_standby.py sinew/pattern.py
	$(PYTHON) scripts/make_row_decoder.py
	$(PYTHON) scripts/make_top.py
	$(PYTHON) scripts/make_stimulus.py
	$(PYTHON) scripts/make_standby.py

# Draw the read path: data column, replica column and delay line
layout:
	$(PYTHON_EXE) layout/data_column.py
	$(PYTHON_EXE) layout/delay_line.py

# Picture of the drawn read path for doc/layout.png
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py doc/layout.png

# Extract the drawn blocks and check their DRC and LVS
lvs: layout
	signoff extract signoff/data_column.toml data_column
	signoff extract signoff/replica_column.toml replica_column
	signoff extract signoff/delay_line.toml delay_line
	signoff run signoff/data_column.toml --only drc,lvs,pex
	signoff run signoff/replica_column.toml --only drc,lvs,pex
	signoff run signoff/delay_line.toml --only drc,lvs,pex

# Whole macro: power-up, calibration, checkerboard and inverse
sim: setup all
	signoff sim $(CONFIG) macro --corner $(corner_name) --at $(at_list)

# Hold SNM, write margin and leakage with the fixed-seed mismatch run
margins: setup all
	signoff sim $(CONFIG) hold_snm
	signoff sim $(CONFIG) write_margin
	signoff sim $(CONFIG) standby --corner ff_hot
	signoff sim $(CONFIG) read_path --corner ss_cold,sf_cold --samples 30

# Short benches at the crossings of the operating range, outside CI
crossings: setup all
	bash scripts/run_crossings.sh

# Real-number model against the transistors, every corner and Va = Vmax
model-check: setup all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 4 --out build/model_check

# Model and transistor access against Va at the typical corner, for the datasheet
model-sweep: setup all
	signoff sim $(CONFIG) model --corner tt --at va=0.9,1.0,1.1,1.2 -j 4 --out build/model_sweep

# Datasheet from a sign-off run (RUN, default build/signoff) and the Va sweep; RUN_NAME and SWEEP_NAME name them
RUN ?= build/signoff
datasheet: setup
	@test -n "$(RUN_NAME)" || { echo "datasheet: set RUN_NAME to the run that made the figures"; exit 1; }
	@test -n "$(SWEEP_NAME)" || { echo "datasheet: set SWEEP_NAME to the run of make model-sweep"; exit 1; }
	$(PYTHON) scripts/make_datasheet.py --run $(RUN) --sweep build/model_sweep --name "$(RUN_NAME)" --sweep-name "$(SWEEP_NAME)"

pytest: setup
	$(PYTHON) -m pytest -q tests

# Run every configuration at once, each into its own log, so CI waits for the longest alone
signoff: all
	@mkdir -p build/ci; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, log in build/ci/$$name.log"; \
	  signoff run $$config > build/ci/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: setup all pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
