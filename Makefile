PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CELLS := brick7__inv_1 brick7__tap_1 brick7__fill_1 brick7__fill_2 brick7__fill_4 brick7__fill_8
SOURCES := rules/brick7.toml $(wildcard cells/*/layout.py src/bricklint/*.py src/bricklint/pcells/*.py)

.PHONY: all setup gds lef views extract signoff test clean

all: gds lef extract signoff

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
views: lef
	cp build/lef/*.lef lef/

extract: gds
	$(SIGNOFF) extract signoff/brick7.toml

signoff: gds lef
	$(SIGNOFF) run signoff/brick7.toml

test: $(VENV)/.installed
	$(PY) -m pytest -q

clean:
	rm -rf build
