# ibdomino: cell library and test row for IHP SG13G2

PYTHON_BASE ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CELLS := ibd_inv_4 ibd_tap_1 ibd_fill_1
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ibd_site.lef

# Prints how long each stage of make test took
stage = @start=$$(date +%s); echo "== stage $(1)"; $(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all setup gds lef views unit signoff test clean

all: setup gds lef

# SETUP
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check gdstk==1.0.2 pytest==9.2.0
	touch $@

# DRAWN VIEWS
gds: setup
	$(PY) -m ibdomino.generate gds $(CELLS)

lef: setup
	$(PY) -m ibdomino.generate lef $(CELLS)

# Copies the freshly built abstracts over the committed ones
views: lef
	cp $(LEF) lef/

# CHECKS
unit: setup
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/ibdomino.toml

test:
	$(call stage,setup,$(MAKE) --no-print-directory setup)
	$(call stage,unit,$(MAKE) --no-print-directory unit)
	$(call stage,build,rm -rf build/gds build/lef && $(MAKE) --no-print-directory all)
	$(call stage,signoff,signoff run signoff/ibdomino.toml)

clean:
	rm -rf build
