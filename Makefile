CORNER ?= typ
BRANCH ?= full
PYTHON ?= python3

CORNERS := typ slow fast
BRANCHES := full main aux
DESIGN := benches/design.toml
SIM = build/signoff/design.sim

.PHONY: pulse noise psr plots budget release datasheet test check-corner check-branch unit signoff lock

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)" >&2; exit 2;; esac

check-branch:
	@case " $(BRANCHES) " in *" $(BRANCH) "*) ;; *) echo "BRANCH=$(BRANCH) is not a branch; use one of: $(BRANCHES)" >&2; exit 2;; esac

# DESIGN TARGETS
# signoff sim judges every row that the bench prints, supply_current too, which holds at typ only. Its
# verdict goes to a log, and the report fails only on a failed simulation or a missing figure.
pulse: check-corner
	@mkdir -p build
	-signoff sim $(DESIGN) pulse --corner $(CORNER) > build/pulse.$(CORNER).log 2>&1
	$(PYTHON) tools/pulse_report.py $(SIM).pulse/spec/pulse/$(CORNER)/run.log --corner $(CORNER)

noise: check-corner check-branch
	signoff sim $(DESIGN) noise --corner $(CORNER) > /dev/null
	$(PYTHON) tools/noise_report.py $(SIM).noise/spec/noise/$(CORNER)/run.log --branch $(BRANCH) --netlist cells/onechannel_tia.spice

# supply ripple at outp - outn and at each output, on the extracted gm_aux at the three corners
psr: layout
	@mkdir -p build
	signoff sim signoff/tia.toml psr --corner typ,slow,fast -j 3 > build/psr.log 2>&1 || { cat build/psr.log; exit 1; }
	@grep -E '^psr (typ|slow|fast):' build/psr.log
	@test "$$(grep -cE '^psr (typ|slow|fast):.*psr_outn_1meg_db' build/psr.log)" -eq 3 || { echo "psr: a corner gave no figures, see build/psr.log" >&2; exit 1; }

plots:
	signoff sim $(DESIGN) plot_pulse --corner typ,slow,fast
	signoff sim $(DESIGN) plot_noise --corner typ,slow,fast
	$(PYTHON) tools/plots.py

# The model testbench runs its block testbenches at the corner and leaves its record, from which the
# table is computed. signoff's verdict goes to a log, and a failed simulation leaves no record.
budget: check-corner
	@mkdir -p build
	-signoff sim $(DESIGN) model --corner $(CORNER) > build/budget.$(CORNER).log 2>&1
	$(PYTHON) -m model.budget $(SIM).model/spec/model/$(CORNER)/model.json

# The model at the three corners, then each slow node's share of the start-up release budget,
# which the startup testbench includes
release:
	@mkdir -p build
	-signoff sim $(DESIGN) model --corner typ,slow,fast -j 2 > build/release.log 2>&1
	$(PYTHON) -m model.release $(foreach c,$(CORNERS),$(SIM).model/spec/model/$(c)/model.json)

# from the last whole make signoff, whose folders it reads
datasheet: plots
	@test -s build/gds/gm_aux.gds || { echo "datasheet: no build/gds/gm_aux.gds; run make signoff first" >&2; exit 1; }
	$(KLAYOUT) -r layout/plot.py
	$(PYTHON) tools/datasheet.py

# LAYOUT
.PHONY: layout extract rules
# The kit's pycell library writes and then deletes a file of fixed name in the temp folder as it
# loads, so klayout runs that may overlap, as within a signoff run, each need a folder of their own.
KLAYOUT_TMP = $(CURDIR)/build/tmp
KLAYOUT = mkdir -p $(KLAYOUT_TMP) && TMPDIR=$$(mktemp -d $(KLAYOUT_TMP)/klayout.XXXXXX) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# klayout -zz exits 0 when a script raises, so the target checks that a new GDS was written
layout:
	@rm -f build/gds/gm_aux.gds
	$(KLAYOUT) -r layout/gm_aux.py
	@test -s build/gds/gm_aux.gds || { echo "layout: layout/gm_aux.py wrote no GDS" >&2; exit 1; }

extract: layout
	signoff extract signoff/gm_aux.toml gm_aux
	signoff sim signoff/tia.toml pulse --corner typ

rules: layout
	$(PYTHON) tools/layout_rules.py build/gds/gm_aux.gds gm_aux

# CHECKS
lock:
	rsync -rl --exclude pending ../shared/lock/ .

unit:
	$(PYTHON) -m pytest -q tests

# run.txt names the run for make datasheet
signoff: layout
	@mkdir -p build/signoff
	@printf 'date %s\ncommit %s\n' "$$(date -u '+%-d %B %Y')" "$$(git describe --always --dirty 2>/dev/null || echo unknown)" > build/signoff/run.txt
	signoff run signoff/gm_aux.toml
	signoff run signoff/tia.toml

test: unit rules signoff psr
