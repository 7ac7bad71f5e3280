# HAGLO: the two commands of the README, and the targets behind them.
#   make loop   set up, then bench loop at the typical corner (the settling run and the model), printing its figures
#   make test   set up, then the unit tests and `signoff run` on signoff/haglo.toml (what CI runs)
#   make blocks CORNER=tt   bench blocks by hand at one corner (make gain, make spur: those benches; make check: the
#                           check runs alone, which bench loop runs beside its settling run)
PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs
JOBS ?= 1
STAMP := build/.setup

.PHONY: setup loop check spur gain standby blocks params crossings test unit signoff pending plots clean layout layout-png extract datasheet flow

$(STAMP): requirements.txt
	@mkdir -p build
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH (the project's sign-off command)"; exit 1; }
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH (bench loop compiles its Verilog-A oscillator)"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not on PATH (bench logic runs Icarus under cocotb; bench loop runs the logic in Icarus inside ngspice)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

setup: $(STAMP)

loop: $(STAMP) extract
	$(PYTHON) bench/loop.py --corner $(CORNER) --out $(RUNS)/loop_$(CORNER)

# the two check runs on transistors alone, started in lock from their own VCO runs (bench loop runs them
# beside its settling run)
check: $(STAMP) extract
	$(PYTHON) bench/check.py --corner $(CORNER) --out $(RUNS)/check_$(CORNER)

# the reference spur in lock around the Verilog-A oscillator fitted at the corner
spur: $(STAMP) extract
	$(PYTHON) bench/spur.py --corner $(CORNER) --out $(RUNS)/spur_$(CORNER)

# the loop's gain at the corner's temperature and the model's margin on it (the model-row fault's bench)
gain: $(STAMP) extract
	$(PYTHON) bench/gain.py --corner $(CORNER) --out $(RUNS)/gain_$(CORNER)

# standby power, the filter's droop and a wake on transistors, by hand outside CI
standby: $(STAMP) extract
	$(PYTHON) bench/standby.py --corner $(CORNER) --out $(RUNS)/standby_$(CORNER)

# every block at the corner at -40, 27 and 125 C, and the model's rows on those figures
blocks: $(STAMP) extract
	$(PYTHON) bench/blocks.py --corner $(CORNER) --out $(RUNS)/blocks_$(CORNER)

# the parameter set that bench logic runs the model on (bench blocks at tt writes it)
params: $(STAMP) extract
	$(PYTHON) bench/blocks.py --corner tt --out $(RUNS)/blocks_tt --write model/params_tt.json

# each block's shortest bench at the specification's crossings, outside CI: doc/crossings.md
# (JOBS=N runs N benches side by side, one ngspice a core)
crossings: $(STAMP)
	$(PYTHON) scripts/crossings.py --out $(RUNS)/crossings --jobs $(JOBS) --doc doc/crossings.md

# the logic through the kit's stock OpenROAD flow to its routed layout, then its slack at slow and fast
flow:
	$(PYTHON) flow/run.py --out $(RUNS)/flow

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout
	bash scripts/signoff_ci.sh

test: unit signoff

pending:
	@cat signoff/pending

# the datasheet's tables (doc/datasheet.md) from the figures of the last `make test`
datasheet:
	$(PYTHON) scripts/datasheet.py

# the detector's layout from its klayout.db script (the kit's PCells); make layout-png also redraws
# the committed picture doc/sspd_layout.png
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	$(KLAYOUT_PYTHON) layout/sspd.py build/gds/sspd.gds

# the drawn cells' extraction for hand runs (benches blocks, loop, check, spur), as signoff's runs
# simulate it: capacitance only, in build/extracted/
extract: layout
	signoff extract signoff/haglo.toml sspd

layout-png:
	$(KLAYOUT_PYTHON) layout/sspd.py build/gds/sspd.gds --png doc/sspd_layout.png

# the lock transient (from a `make loop` run) and the tuning curves of doc/ (see scripts/plots.py)
plots: $(STAMP) extract
	$(PYTHON) scripts/plots.py lock $(RUNS)/loop_tt doc/lock_transient.png --label "make loop (bench/loop.py at tt, settling run and model)"
	$(PYTHON) scripts/plots.py tuning --corner tt --out $(RUNS)/tuning_tt doc/tuning_curves.png
	$(PYTHON) scripts/plots.py phase_noise $(RUNS)/blocks_tt/params.json doc/phase_noise.png --label "make plots, on make blocks at tt"
	$(PYTHON) scripts/plots.py start $(RUNS)/blocks_tt/params.json doc/vco_start.png --label "make plots, on make blocks at tt"

clean:
	rm -rf build
