# Nalto: NCL threshold-gate library for IHP SG13G2.
#   make library          install the Python packages, build every cell, check it, write reports
#   make cell CELL=name   build one cell (schematic, layout, picture) into build/
#   make cells [JOBS=n]   survey every cell (kit DRC, LVS) and write reports/cells.md
#   make pnr              place, route and sign off the NCL adder and the all-cells block
#   make test             the full check (what CI runs), then the unmet list
#   make release          refuses while the unmet list (brief.yaml) holds a row
#   make ci-time          time make test on a clean clone on two cores (reports/ci_time.json)
# Generated files go to build/ (git-ignored).

PYTHON3 ?= python3
VENV    := build/venv
PY      := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
STAMP   := $(VENV)/.installed

export PDK := ihp-sg13g2

.PHONY: library cell check views compare ring cells kitxor test unmet release ci-time venv clean

JOBS ?= 2
UNMET_OUT ?= reports/unmet.md

venv: $(STAMP)
$(STAMP): requirements.txt
	@test -n "$$PDK_ROOT" || { echo "ERROR: PDK_ROOT is not set (it must hold ihp-sg13g2)"; exit 2; }
	@for t in klayout magic ngspice netgen openroad sta yosys iverilog vvp; do command -v $$t >/dev/null || { echo "ERROR: $$t is not on PATH"; exit 2; }; done
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

library: $(STAMP)
	$(PY) -m nalto.layout.kit_conventions
	$(PY) -m nalto.schematic.counts
	$(PY) -m nalto.flow.build
	$(PY) -m nalto.verify.kitxor
	$(PY) -m nalto.flow.check
	$(PY) -m nalto.flow.report
	$(PY) -m nalto.verify.damage --markdown reports/damage.md
	$(PY) -m nalto.views
	$(PY) -m nalto.char.compare
	$(PY) -m nalto.char.ring
	$(PY) -m nalto.flow.pnr
	$(PY) -m nalto.unmet

cell: $(STAMP)
	@test -n "$(CELL)" || { echo "usage: make cell CELL=nalto_<gate>_<style>_<drive>"; exit 2; }
	$(PY) -m nalto.flow.build $(CELL)

check: $(STAMP)
	$(PY) -m nalto.flow.check $(CELL)

views: $(STAMP)
	$(PY) -m nalto.views

compare: $(STAMP)
	$(PY) -m nalto.char.compare

ring: $(STAMP)
	$(PY) -m nalto.char.ring

cells: $(STAMP)
	$(PY) -m nalto.flow.cells --run --set all --jobs $(JOBS)

kitxor: $(STAMP)
	$(PY) -m nalto.verify.kitxor $(CELL)

pnr: $(STAMP)
	$(PY) -m nalto.flow.pnr

# the unmet list comes last, whether the tests passed or not; the exit
# status stays that of the tests
test: $(STAMP)
	@$(PY) -m pytest -q tests; rc=$$?; $(PY) -m nalto.unmet --out $(UNMET_OUT); exit $$rc

unmet: $(STAMP)
	$(PY) -m nalto.unmet --out $(UNMET_OUT)

release: $(STAMP)
	@$(PY) -m nalto.unmet --release --out $(UNMET_OUT)

ci-time: $(STAMP)
	$(PY) -m nalto.flow.citime

clean:
	rm -rf build/gds build/cdl build/ext build/png build/runs build/cells build/checks build/damage build/kitxor
