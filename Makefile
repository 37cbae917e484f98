# legpll benches, tests and plots

CORNER ?= tt
JOBS ?= 4
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/legpll.toml
BENCHES := vco quad cp bias pfd preset div cal lockdet model noise logic
STAMP := build/.setup

export PYTHONPATH := $(CURDIR)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup check-tools netlists test loop loop-behavioural plots signoff readme-table crossings margins noise-check vco-history logic-test logic-reset \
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

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: $(STAMP)
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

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

# the noise estimate against seeded noise currents in the free-running oscillator at tt, outside CI;
# needs the noise bench's record at tt and writes doc/noise_check.md
noise-check: $(STAMP)
	$(PYTHON) scripts/noise_check.py

# the logic alone: its reset test in Icarus, or its whole bench around the model
logic-test logic-reset: $(STAMP)
	$(MAKE) --no-print-directory -f logic/Makefile $@
