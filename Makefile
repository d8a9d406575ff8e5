# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off of laostep-pll
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build
RTL      := $(sort $(wildcard rtl/*.sv))
VVP      := $(BUILD)/rtl/pll_logic.vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETTLERUN := $(BUILD)/lock/spec/settle/tt

# One sign-off run a core. More runs than cores raised each run's CPU time
# by about 1.5 times on this host, and the benches' own ngspice runs share
# one pool of core slots (model/spice.py)
JOBS      ?= $(shell nproc)

export MPLCONFIGDIR ?= $(CURDIR)/$(BUILD)/matplotlib

.PHONY: setup tools rtl sta test signoff check lock lock-full agreement model-cases acquisition-steps design clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: tools
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp verilator yosys $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pll_logic $(RTL)

# Yosys map on sky130_fd_sc_hd and OpenSTA at ss_100C_1v60 and ff_n40C_1v95,
# before placement and with no wire load
sta:
	flow/run_sta.sh $(BUILD)/sta

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; \
	echo "== bench start and CPU times"; \
	$(PYTHON) .ci/bench_times.py $(BUILD)/signoff/pll || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: setup test signoff

# ----------------------------------------------------------------------------
# Loop runs outside sign-off
# ----------------------------------------------------------------------------

# Settling run at typical and its plot
lock: setup rtl
	$(SIGNOFF) sim signoff/pll.toml settle --corner tt --out $(BUILD)/lock
	$(PYTHON) benches/loop_plot.py --ratio 16 --data $(SETTLERUN)/settle/settle.dat \
	  --output doc/plots/lock_transient.png

# The whole loop on transistors at typical from the preset, about 100 CPU minutes
lock-full: setup rtl
	$(PYTHON) benches/design_config.py $(BUILD)/full/pll.toml --loop-full
	$(SIGNOFF) sim $(BUILD)/full/pll.toml lock_full --corner tt --out $(BUILD)/lock-full

# The model against the whole transistor core on a 50 ps phase step, with
# the forced switches beside it: the loop bench alone at one corner
agreement: setup rtl
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out $(BUILD)/agreement/$(CORNER)

# Lock and relock time of the model on the stored tables at each
# acquisition step that the logic's register can take near its default
ACQUISITION_STEPS ?= 6 7 8 9 10

acquisition-steps:
	@for corner in tt ss ff; do for step in $(ACQUISITION_STEPS); do \
	  echo "== $$corner, STEP_ACQ $$step"; \
	  $(PYTHON) -m model.loop_model tests/cases/model_parameters_$$corner.json \
	    --step-acquire $$step | grep -E '^(lock_time_us|relock_time_us)' || exit 1; \
	done; done

# Measured model tables of tt, ss and ff for the logic bench and the tests
model-cases: setup
	@mkdir -p $(BUILD)
	@for corner in tt ss ff; do \
	  sed 's|benches/model_bench.py"|benches/model_bench.py --write-case tests/cases/model_parameters_'$$corner'.json"|' \
	    signoff/pll.toml > $(BUILD)/model-$$corner.toml; \
	  rm -f tests/cases/model_parameters_$$corner.json; \
	  $(SIGNOFF) sim $(BUILD)/model-$$corner.toml model --corner $$corner \
	    --out $(BUILD)/model-cases/$$corner; \
	  test -s tests/cases/model_parameters_$$corner.json || exit 1; done

# ----------------------------------------------------------------------------
# Design benches of the blocks, outside sign-off
# ----------------------------------------------------------------------------

DESIGN_BENCHES ?= oscgain window gm ctrl divider
CORNER         ?= tt

design: setup
	$(PYTHON) benches/design_config.py $(BUILD)/design/pll.toml --benches "$(DESIGN_BENCHES)"
	@for bench in $(DESIGN_BENCHES); do \
	  $(SIGNOFF) sim $(BUILD)/design/pll.toml $$bench --corner $(CORNER) \
	    --out $(BUILD)/design/$$bench-$(CORNER) || exit 1; done

clean:
	rm -rf $(BUILD)
