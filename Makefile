SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
PY := PYTHONPATH=src:. $(VENV)/bin/python
SIGNOFF ?= signoff
CELLS := brick7__inv_1 brick7__dly2_1 brick7__dly2_2 brick7__tap_1 brick7__fill_1 brick7__fill_2 brick7__fill_4 brick7__fill_8
SOURCES := rules/brick7.toml $(wildcard cells/*/layout.py src/bricklint/*.py src/bricklint/pcells/*.py)

BRICKLINT := $(PY) -m bricklint.cli

.PHONY: all setup gds lef views extract char verilog lint survey survey-report benchmark signoff test clean

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_INPUTS := --rules rules/sky130_fd_sc_hd.toml --gds $(HD)/gds/sky130_fd_sc_hd.gds \
	--lef $(HD)/lef/sky130_fd_sc_hd.lef $(HD)/lef/sky130_ef_sc_hd.lef

all: gds lef extract char verilog lint signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: build/gds/.stamp
build/gds/.stamp: $(VENV)/.installed $(SOURCES)
	$(PY) -m bricklint.generate $(CELLS) --gds build/gds
	touch $@

lef: build/lef/.stamp
build/lef/.stamp: $(VENV)/.installed $(SOURCES)
	$(PY) -m bricklint.generate $(CELLS) --lef build/lef --site build/lef/brick7_site.lef
	touch $@

# copies the built views into the committed ones; run by hand after a change, never by CI
views: lef char verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

extract: gds
	$(SIGNOFF) extract signoff/brick7.toml

# NLDM Liberty at every corner of the locked limits, from the extracted netlists and the built LEF's area
char: extract lef
	$(PY) -m char.run $(CELLS)

verilog: char
	$(PY) -m char.verilog $(CELLS)

# the built GDS against the committed LEF; exits 1 on a finding and 2 on a check that cannot run
lint: gds
	mkdir -p build/lint reports
	$(BRICKLINT) check --rules rules/brick7.toml --gds build/gds/*.gds --lef lef/brick7__*.lef \
		--json build/lint/brick7.json --markers build/lint/brick7.lyrdb | tee reports/brick7.txt

# the kit's library in place; passes only when the fresh findings equal the committed report
survey: $(VENV)/.installed
	$(PY) -m bricklint.survey $(HD_INPUTS) --report reports/sky130_fd_sc_hd.txt

# rewrites the committed report, by hand after a change to bricklint or the rule file
survey-report: $(VENV)/.installed
	$(PY) -m bricklint.survey $(HD_INPUTS) --report reports/sky130_fd_sc_hd.txt --write

benchmark: $(VENV)/.installed
	$(PY) -m bricklint.benchmark $(HD_INPUTS)

signoff: gds lef
	$(SIGNOFF) run signoff/brick7.toml

test: $(VENV)/.installed
	$(PY) -m pytest -q

clean:
	rm -rf build
