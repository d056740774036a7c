# ibdomino: cell library and test row for IHP SG13G2

PYTHON_BASE ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CELLS := ibd_inv_4 ibd_tap_1 ibd_fill_1
SOURCES := $(wildcard ibdomino/*.py ibdomino/layout/*.py rules/*.toml)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ibd_site.lef

.PHONY: all setup gds lef views unit signoff test clean

all: setup gds lef

# SETUP
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check gdstk==1.0.2 pytest==9.2.0
	touch $@

# DRAWN VIEWS
gds: $(VENV)/.done
	$(PY) -m ibdomino.generate gds $(CELLS)

lef: $(VENV)/.done
	$(PY) -m ibdomino.generate lef $(CELLS)

# Copies the freshly built abstracts over the committed ones
views: lef
	cp $(LEF) lef/

# CHECKS
unit: $(VENV)/.done
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/ibdomino.toml

test: unit signoff

clean:
	rm -rf build
