SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
PY := PYTHONPATH=src:. $(VENV)/bin/python
SIGNOFF ?= signoff
# the one list of cells; signoff/brick7.toml repeats it, and tests/test_cell_list.py holds the two equal
CELLS := $(shell cat cells/cells.txt)
ifeq ($(strip $(CELLS)),)
$(error cells/cells.txt names no cell)
endif
SOURCES := rules/brick7.toml cells/cells.txt $(wildcard cells/*.py cells/*/*.py src/brick7/*.py src/bricklint/*.py src/bricklint/pcells/*.py)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
CELL_FILES := $(foreach cell,$(CELLS),cells/$(cell)/cell.toml)
FUNCTIONS := $(foreach cell,$(CELLS),cells/$(cell)/function.v)
# modules of char/ that python -m char.run does not import, so an edit there does not start a new characterisation
CHAR_OTHERS := char/compare.py char/datasheet.py char/libread.py char/sizing.py char/verilog.py
CHAR_SOURCES := $(filter-out $(CHAR_OTHERS),$(wildcard char/*.py))
LIMITS := signoff/brick7.limits.toml
# ngspice runs at once in make char, one for each core when empty
JOBS ?=

BRICKLINT := $(PY) -m bricklint.cli

.PHONY: all setup gds lef views extract kit-extract char verilog lint platform block survey survey-report survey-access compare compare-report benchmark signoff test clean

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_INPUTS := --rules rules/sky130_fd_sc_hd.toml --gds $(HD)/gds/sky130_fd_sc_hd.gds \
	--lef $(HD)/lef/sky130_fd_sc_hd.lef $(HD)/lef/sky130_ef_sc_hd.lef $(HD)/techlef/sky130_fd_sc_hd__nom.tlef
# sky130_fd_sc_hdll has no technology LEF, and its cells name the site unithd of the hd one
HDLL := $(PDK_ROOT)/sky130_fd_sc_hdll
HDLL_INPUTS := --rules rules/sky130_fd_sc_hdll.toml --gds $(HDLL)/gds/sky130_fd_sc_hdll.gds \
	--lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef $(HD)/techlef/sky130_fd_sc_hd__nom.tlef

all: gds lef extract char verilog lint block signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: build/gds/.stamp
build/gds/.stamp: $(VENV)/.installed $(SOURCES)
	$(PY) -m brick7.generate $(CELLS) --rules rules/brick7.toml --gds build/gds
	touch $@

lef: build/lef/.stamp
build/lef/.stamp: $(VENV)/.installed $(SOURCES)
	$(PY) -m brick7.generate $(CELLS) --rules rules/brick7.toml --lef build/lef --site build/lef/brick7_site.lef
	touch $@

# copies the built views into the committed ones; run by hand after a change, never by CI
views: lef char verilog
	cp build/lef/brick7_site.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp build/lib/*.lib lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

extract: build/extracted/.stamp
build/extracted/.stamp: build/gds/.stamp $(SCHEMATICS) signoff/brick7.toml $(LIMITS)
	$(SIGNOFF) extract signoff/brick7.toml
	touch $@

# NLDM Liberty at every corner of the locked limits, from the extracted netlists and the built LEF's area
char: build/lib/.stamp
build/lib/.stamp: build/extracted/.stamp build/lef/.stamp $(CHAR_SOURCES) $(CELL_FILES) $(LIMITS)
	$(PY) -m char.run $(if $(JOBS),--jobs '$(JOBS)') $(CELLS)
	touch $@

verilog: build/verilog/.stamp
build/verilog/.stamp: build/lib/.stamp char/verilog.py $(FUNCTIONS)
	$(PY) -m char.verilog $(CELLS)
	touch $@

# the built GDS against the committed LEF; exits 1 on a finding and 2 on a check that cannot run
lint: gds
	mkdir -p build/lint reports
	$(BRICKLINT) check --rules rules/brick7.toml --gds $(foreach cell,$(CELLS),build/gds/$(cell).gds) \
		--lef lef/brick7_site.lef $(foreach cell,$(CELLS),lef/$(cell).lef) \
		--json build/lint/brick7.json --markers build/lint/brick7.lyrdb | tee build/lint/brick7.txt
	cmp -s build/lint/brick7.txt reports/brick7.txt || cp build/lint/brick7.txt reports/brick7.txt

KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd
PLATFORM := build/platform
NUM_CORES ?= $(shell nproc)

# the flow's platform for brick7: the kit's technology LEF, RC and KLayout files, brick7's committed views,
# and the routing tracks written from the rule file
platform: gds
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/lib $(PLATFORM)/gds
	cp $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef $(PLATFORM)/lef/
	cp $(KIT_PLATFORM)/setRC.tcl $(KIT_PLATFORM)/fastroute.tcl $(KIT_PLATFORM)/rcx_patterns.rules $(PLATFORM)/
	cp $(KIT_PLATFORM)/sky130hd.lyt $(KIT_PLATFORM)/sky130hd.lyp $(PLATFORM)/
	cp block/platform/*.tcl block/platform/config.mk $(PLATFORM)/
	$(PY) block/tracks.py rules/brick7.toml $(PLATFORM)/make_tracks.tcl
	python3 block/merge_lef.py $(PLATFORM)/lef/brick7.lef lef/brick7_site.lef $(foreach cell,$(CELLS),lef/$(cell).lef)
	cp lib/brick7__tt_025C_1v80.lib $(PLATFORM)/lib/
	cp $(foreach cell,$(CELLS),build/gds/$(cell).gds) $(PLATFORM)/gds/

# the routed block, from a fresh work folder each time its inputs change; any step that fails stops the target
BLOCK_INPUTS := build/gds/.stamp rules/brick7.toml lef/brick7_site.lef $(foreach cell,$(CELLS),lef/$(cell).lef) lib/brick7__tt_025C_1v80.lib \
	$(wildcard block/*.* block/platform/*)

block: build/block.stamp
build/block.stamp: $(BLOCK_INPUTS)
	$(MAKE) platform
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		BRICK7_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(NUM_CORES)
	cp build/block/results/brick7/brick7_block/base/6_final.odb build/block/results/brick7/brick7_block/base/6_final.gds build/block/
	BLOCK_ODB=build/block/6_final.odb openroad -no_init -exit block/report.tcl | grep -E "^master|^Design area"
	grep "^Total wire length = " build/block/logs/brick7/brick7_block/base/5_2_route.log
	cp build/block/results/brick7/brick7_block/base/6_final.spef build/block/results/brick7/brick7_block/base/6_final.sdc build/block/
	BLOCK_ODB=build/block/6_final.odb BLOCK_LIB=lib/brick7__tt_025C_1v80.lib BLOCK_SDC=build/block/6_final.sdc \
		BLOCK_SPEF=build/block/6_final.spef openroad -no_init -exit block/sta.tcl | tee build/block/sta.txt | grep "^worst slack"
	touch $@

# the kit's libraries hd and hdll in place, and hd's access points against OpenROAD's committed pin access;
# passes only when all equal the committed reports
ACCESS_INPUTS := --openroad reports/sky130_fd_sc_hd_pin_access.txt --report reports/sky130_fd_sc_hd_access_agreement.txt

survey: $(VENV)/.installed
	$(PY) -m bricklint.survey $(HD_INPUTS) --report reports/sky130_fd_sc_hd.txt
	$(PY) -m survey.compare_access $(HD_INPUTS) $(ACCESS_INPUTS)
	$(PY) -m bricklint.survey $(HDLL_INPUTS) --report reports/sky130_fd_sc_hdll.txt

# rewrites the committed reports, by hand after a change to bricklint or the rule file
survey-report: $(VENV)/.installed
	$(PY) -m bricklint.survey $(HD_INPUTS) --report reports/sky130_fd_sc_hd.txt --write
	$(PY) -m survey.compare_access $(HD_INPUTS) $(ACCESS_INPUTS) --write
	$(PY) -m bricklint.survey $(HDLL_INPUTS) --report reports/sky130_fd_sc_hdll.txt --write

# OpenROAD's pin access on every kit cell in every orientation, 16 to 30 min on one core, so never in CI;
# rewrites reports/sky130_fd_sc_hd_pin_access.txt and then the agreement. jemalloc, where installed,
# gives the same report about 40 % sooner
survey-access: $(VENV)/.installed
	LD_PRELOAD=$(wildcard /usr/lib/x86_64-linux-gnu/libjemalloc.so.2) openroad -exit -no_init survey/pin_access.tcl
	$(PY) -m survey.compare_access $(HD_INPUTS) $(ACCESS_INPUTS) --write

# the kit's cells that char/pairs.toml places, extracted by signoff as brick7's are
KIT_GDS := $(HD)/gds/sky130_fd_sc_hd.gds
KIT_CELLS := $(sort $(patsubst "%,%,$(shell grep -o '"sky130_fd_sc_hd__[a-z0-9_]* ' char/pairs.toml)))

kit-extract: build/extracted/kit.stamp
build/extracted/kit.stamp: $(KIT_GDS) char/pairs.toml signoff/brick7.toml $(LIMITS)
	$(SIGNOFF) extract signoff/brick7.toml $(KIT_CELLS)
	touch $@

# brick7 beside the kit in one bench at every corner, and the datasheet from the same figures;
# passes only when both equal the committed reports
COMPARE_INPUTS := $(VENV)/.installed build/extracted/.stamp build/extracted/kit.stamp lef/brick7_site.lef

compare: $(COMPARE_INPUTS)
	$(PY) -m char.compare $(if $(JOBS),--jobs '$(JOBS)')
	$(PY) -m char.datasheet

# rewrites reports/kit_comparison.txt and reports/datasheet.txt, by hand after `make views`
# reports/leakage_standard_pfet.txt is not rewritten here: it holds the standard-pfet release's leakage,
# written once by `python -m char.datasheet --before-from DIR --write` from that release's Liberty
compare-report: $(COMPARE_INPUTS)
	$(PY) -m char.compare $(if $(JOBS),--jobs '$(JOBS)') --write
	$(PY) -m char.datasheet --write

benchmark: $(VENV)/.installed
	$(PY) -m bricklint.benchmark $(HD_INPUTS) $(HDLL_INPUTS)

# the verdict depends on every tracked file, since signoff's faults rebuild a copy of the project;
# a run that ends in SIGNOFF FAIL leaves no stamp and runs again
TRACKED := $(shell git ls-files 2>/dev/null)

signoff: build/signoff.stamp
build/signoff.stamp: build/gds/.stamp build/lef/.stamp build/verilog/.stamp $(TRACKED)
	$(SIGNOFF) run signoff/brick7.toml
	touch $@

# the comparison's tests simulate extracted netlists
test: $(VENV)/.installed build/extracted/.stamp build/extracted/kit.stamp
	$(PY) -m pytest -q

clean:
	rm -rf build
