# legpll benches, tests and plots

CORNER ?= tt
JOBS ?= 4
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/legpll.toml
BENCHES := vco quad quad_mc cp cp_mc bias pfd preset div cal lockdet model noise logic flow floorplan
STAMP := build/.setup

export PYTHONPATH := $(CURDIR)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup check-tools netlists test loop power loop-behavioural plots signoff readme-table crossings margins noise-check vco-history logic-test logic-reset lockdet-codes div-range lock-range bias-settle cp-budget loop-draw pull-in flow area datasheet \
	$(addprefix bench-,$(BENCHES))

all: netlists test

# check tools and install the pinned Python packages
setup: $(STAMP)
$(STAMP): requirements.txt
	@$(MAKE) --no-print-directory check-tools
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

check-tools:
	@for tool in ngspice $(SIGNOFF) $(PYTHON) stdbuf iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$${PDK_ROOT:?PDK_ROOT is not set}/asap7/models/osdi/bsimcmg.osdi" || \
	  { echo "missing ASAP7 models under PDK_ROOT"; exit 1; }

# parse every block at tt
netlists: $(STAMP)
	$(PYTHON) scripts/check_netlists.py

test: $(STAMP) netlists
	$(PYTHON) -m pytest -q tests

# the main job: the loop on transistors at typical
# signoff sim prints nothing until the bench ends, so the bench's own log is shown as it grows,
# and signoff's output and exit follow it
LOOP_LOG = build/signoff/legpll.sim.loop/spec/loop/$(CORNER)/command.log
loop: $(STAMP)
	@echo "$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER), following $(LOOP_LOG)"
	@$(PYTHON) scripts/follow_log.py $(LOOP_LOG) & follower=$$!; \
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) > build/loop_signoff.txt 2>&1; status=$$?; \
	kill $$follower; wait $$follower; cat build/loop_signoff.txt; exit $$status

loop-behavioural: $(STAMP)
	$(PYTHON) benches/loop_behavioural.py

$(addprefix bench-,$(BENCHES)): bench-%: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

plots: $(STAMP)
	$(PYTHON) scripts/plots.py

signoff: $(STAMP)
	$(SIGNOFF) run $(CONFIG)

readme-table: $(STAMP)
	$(PYTHON) scripts/readme_table.py build/signoff/legpll/report.json README.md

# the datasheet's corner table from the same run, and its area and power tables from their notes
datasheet: $(STAMP)
	$(PYTHON) scripts/datasheet_table.py build/signoff/legpll doc/datasheet.md

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
# CROSSING_BENCHES (for example cp,bias,pfd,preset) runs those alone and keeps the others' rows
crossings: $(STAMP)
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES))

# every lock-detector window code at every corner, searched finer than in CI, outside CI; writes
# doc/lockdet_codes.md, failed searches too
lockdet-codes: $(STAMP)
	$(PYTHON) scripts/lockdet_codes.py --jobs $(JOBS)

# the divider's highest and lowest counting inputs at every corner by bisection, outside CI; writes
# doc/div_range.md, failed runs too
div-range: $(STAMP)
	$(PYTHON) scripts/div_range.py --jobs $(JOBS)

# the model bench at ss and ff between -40 and 105 C, the lock point against 0.27 and 0.43 V, outside CI;
# writes doc/lock_range.md, failed points too
lock-range: $(STAMP)
	$(PYTHON) scripts/lock_range.py --jobs $(JOBS)

# the whole sign-off again at the stated wire loads, set beside the last whole run at wl = 2 (CI's, or one
# made here when there is none), outside CI; writes doc/margins.md, failed runs too
MARGINS_WL2 ?= build/signoff/legpll/report.json
margins: $(STAMP)
	@test -f $(MARGINS_WL2) || $(SIGNOFF) run $(CONFIG) || echo "the run at wl = 2 did not pass"
	$(SIGNOFF) run $(CONFIG) -D wl=1 --out build/signoff/legpll_wl1 || echo "the run at wl = 1 did not pass"
	$(PYTHON) scripts/margins.py build/signoff/legpll_wl1/report.json $(MARGINS_WL2)

# the oscillator's bands 12 to 15 after code bits 3 and 2 switch, against a run that holds them, outside CI
vco-history: $(STAMP)
	$(PYTHON) benches/vco_code_history.py --corner $(CORNER)

# the bias, the oscillator's V-I stage and its ring on transistors from a supply ramp with hold high, at
# CORNER beside tt, outside CI; writes doc/bias_settle.md
bias-settle: CORNER = ss_cold
bias-settle: $(STAMP)
	$(PYTHON) scripts/bias_settle.py --corner $(CORNER) --compare tt

# the pump's up/down mismatch for one sigma of threshold on each device alone, at CORNER, outside CI;
# writes doc/cp_budget.md
cp-budget: $(STAMP)
	$(PYTHON) scripts/cp_budget.py --corner $(CORNER)

# the loop bench at CORNER on a copy of the tree whose bias, pump and amplifier carry the mismatch run's draw
# SEED (mc01 to mc32) times SIGN (+ or -), outside CI; writes doc/loop_draws.md, failed runs too
loop-draw: $(STAMP)
	$(PYTHON) scripts/loop_draw.py --seed "$(SEED)" --sign "$(SIGN)" --corner $(CORNER) --signoff $(SIGNOFF)

# the loop from the 0.35 V tap on transistors and in the model, cycles to lock at CORNER, outside CI; writes
# doc/pull_in.md, failed runs too
pull-in: $(STAMP)
	$(PYTHON) scripts/pull_in.py --corner $(CORNER)

# the noise estimate against seeded noise currents in the free-running oscillator at tt, outside CI;
# needs the noise bench's record at tt and writes doc/noise_check.md
noise-check: $(STAMP)
	$(PYTHON) scripts/noise_check.py

# the logic alone: its reset test in Icarus, or its whole bench around the model
logic-test logic-reset: $(STAMP)
	$(MAKE) --no-print-directory -f logic/Makefile $@

# the logic through the kit's stock flow in build/flow/, then its layout picture and the area table
# FLOW_RECORD names another run's record, such as that of signoff sim, for the area table alone
FLOW_RECORD ?= build/flow/flow_figures.json
flow: $(STAMP)
	$(PYTHON) benches/flow.py
	cp build/flow/layout.png doc/plots/flow_layout.png
	$(PYTHON) scripts/area_table.py --flow build/flow/flow_figures.json

area: $(STAMP)
	$(PYTHON) scripts/area_table.py --flow $(FLOW_RECORD)

# the supply power of each analog block in lock at 3.2 GHz at tt, from the loop bench's locked start, outside CI;
# needs the loop bench's tt run (make loop) and writes doc/power.md
power: $(STAMP)
	$(PYTHON) scripts/power_table.py
