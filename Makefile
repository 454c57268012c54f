# grpadff: build, verify and characterize the library.  make library = everything; make test = the suite.
SHELL := /bin/bash
ifeq ($(origin PDK),command line)
ifneq ($(PDK),ihp-sg13g2)
$(error PDK=$(PDK) given to make: grpadff is made for the kit ihp-sg13g2 only (drop PDK=, the rules set it))
endif
endif
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the kit must be in $$PDK_ROOT/ihp-sg13g2)
endif
comma := ,
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error no kit ihp-sg13g2 in PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/ihp-sg13g2/libs.tech is missing)
endif
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

KPEX := build/kpex-venv/bin/kpex

.PHONY: library setup cells drc lvs pex func char views refs report seu receiver flow test schematics not-met release clean

library: setup refs schematics cells drc lvs pex func char views report seu receiver not-met

# the Python packages, klayout-pex, missing system commands (apt); every tool's version (grpadff/tools.py)
setup: $(STAMP) $(KPEX)
	@$(PY) -m grpadff.tools

# klayout-pex (bipolar cells: Magic drops npn13G2 Nx) needs Python 3.12: its own venv
$(KPEX):
	@echo "[setup] klayout-pex venv (Python 3.12) in build/kpex-venv"
	@mkdir -p build
	@PYENV_VERSION=$$(pyenv versions --bare 2>/dev/null | grep '^3\.12' | head -n 1) python3.12 -m venv build/kpex-venv
	@build/kpex-venv/bin/pip install -q klayout-pex
$(STAMP): requirements.txt
	@echo "[setup] venv with the Python packages the project imports"
	@test -x $(PY) || python3.11 -m venv $(VENV) || python3 -m venv $(VENV)
	@$(PY) -m pip install -q -r requirements.txt
	@touch $@

cells: setup
	@$(PY) -m grpadff.build_cells

drc: cells
	@$(PY) -m grpadff.drc

lvs: cells
	@$(PY) -m grpadff.lvs

pex: cells
	@$(PY) -m grpadff.pex

func: pex
	@$(PY) -m grpadff.functional

# CELLS=a,b and CORNERS=tt,ss narrow a run (default: every logic cell at every template corner);
# PROCEDURES=constraint,pulse_width re-runs only those measurements (grpadff/char/procedures.py)
char: pex
	@CORNERS=$(CORNERS) PROCEDURES=$(PROCEDURES) $(PY) -m grpadff.char $(subst $(comma), ,$(CELLS))

views: char
	@$(PY) -m grpadff.views

report: views
	@$(PY) -m grpadff.report

# critical charge of every storage node of every flop (and the kit's), node spacing: reports/seu.md
# (about 2 CPU-hours: CORNERS=tt narrows it; a cell list re-runs those tables only, without the report)
seu: pex
	@CORNERS=$(CORNERS) SEU_PARTS=$(SEU_PARTS) $(PY) -m grpadff.seu $(subst $(comma), ,$(CELLS))

refs:
	@mkdir -p docs/references
	@cp ../shared/seeds/*.txt docs/references/
	@( echo "# Reference documents"; echo; echo "Copied unchanged from ../shared/seeds by \`make refs\`; titles are each file's first line."; echo; \
	   echo "| file | title |"; echo "|---|---|"; \
	   for f in docs/references/*.txt; do echo "| $$(basename $$f) | $$(grep -m1 -v '^[[:space:]]*$$' $$f | sed 's/^ *# *//') |"; done ) > docs/references/INDEX.md
	@echo "[refs] docs/references (copied from ../shared/seeds)"

# every step whose results reports/receiver.md shows (tests/test_targets.py holds the two in step)
RX_STEPS := layout drc lvs pex lef bench "bench --netlist pex" rate "rate --netlist pex" report
receiver: setup
	@for s in $(RX_STEPS); do echo "[receiver] $$s"; PYTHONPATH=. $(PY) -m cells.receiver.flow $$s || exit 1; done

flow: cells
	@$(MAKE) -C flow flow

test: setup
	@$(PY) -m pytest -q --durations=12 tests

# the one list of unmet targets (reports/not_met.md), from the template's targets and the measured reports
not-met: setup
	@$(PY) -m grpadff.targets

# a release is cut only while reports/not_met.md holds no row
release: setup
	@$(PY) -m grpadff.targets --release

clean:
	rm -rf build

schematics: setup
	@PYTHONPATH=. $(PY) -m grpadff.xschem
