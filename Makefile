# HAGLO: the two commands of the README, and the targets behind them.
#   make loop   set up, then the closed loop on transistors at the typical corner, printing its figures
#   make test   set up, then the unit tests and `signoff run` on signoff/haglo.toml (what CI runs)
PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs
STAMP := build/.setup

.PHONY: setup loop test unit signoff pending plots blocks-by-hand clean

$(STAMP): requirements.txt
	@mkdir -p build
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH (the project's sign-off command)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

setup: $(STAMP)

loop: $(STAMP)
	$(PYTHON) bench/loop.py --corner $(CORNER) --out $(RUNS)/loop_$(CORNER)

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	bash scripts/signoff_ci.sh

test: unit signoff

pending:
	@cat signoff/pending

# the lock transient and the tuning curves of doc/, from by-hand runs (see scripts/plots.py)
plots: $(STAMP)
	$(PYTHON) scripts/plots.py --loop $(RUNS)/loop_tt --vco $(RUNS)/vco_bands --out doc

clean:
	rm -rf build
