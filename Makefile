# ibdomino: cell library and test row for IHP SG13G2

PYTHON_BASE ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CELLS := ibd_inv_4 ibd_dand2_1 ibd_dor2_1 ibd_dxor2_1 ibd_dff2_1 ibd_plat_1 ibd_tap_1 ibd_fill_1
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ibd_site.lef

# Prints how long each stage of make test took
stage = @start=$$(date +%s); echo "== stage $(1)"; $(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all library setup gds lef extract lib verilog views block picture unit signoff study test benchmark clean

all: library block

library: setup gds lef lib verilog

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

# CHARACTERISED VIEWS
extract: gds
	signoff extract signoff/ibdomino.toml $(CELLS)

lib: extract
	$(PY) -m ibdomino.characterise

verilog: lib
	$(PY) -m ibdomino.verilog build/lib/ibdomino_tt_1p20V_25C.lib --out build/verilog

# Copies the freshly built abstracts, Liberty and models over the committed ones
views: lef lib verilog
	cp $(LEF) lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ROUTED BLOCK
# The flow reads the committed LEF and Liberty; the stream-out takes the cell GDS from build/gds.
block: gds
	mkdir -p build/block
	@start=$$(date +%s); openroad -no_init -exit -log build/block/flow.log block/flow.tcl > /dev/null \
		|| { tail -20 build/block/flow.log; exit 1; }; \
		echo "block flow: $$(( $$(date +%s) - start )) s, log in build/block/flow.log"
	klayout -b -r block/stream.py
	$(PY) -m ibdomino.pin_tracks build/block/ibd_block.odb

picture: block
	klayout -b -r block/picture.py

# CHECKS
# Some unit tests simulate the extracted netlists of build/extracted, so make test runs them after the build
unit: setup
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/ibdomino.toml
	signoff run signoff/ibdomino_keeper.toml

# STUDY
# Reads the specification values of the last signoff run and fails on a stale or incomplete run
study: setup
	$(PY) -m ibdomino.skew study

test:
	$(call stage,setup,$(MAKE) --no-print-directory setup)
	$(call stage,build,rm -rf build/gds build/lef build/extracted build/lib build/verilog build/char && $(MAKE) --no-print-directory library)
	$(call stage,block,rm -rf build/block && $(MAKE) --no-print-directory block)
	$(call stage,unit,$(MAKE) --no-print-directory unit)
	$(call stage,signoff,signoff run signoff/ibdomino.toml)
	$(call stage,study,$(MAKE) --no-print-directory study)
	$(call stage,keeper,signoff run signoff/ibdomino_keeper.toml)

# Characterisation on every core this machine gives, then on two
benchmark: extract
	$(PY) -m ibdomino.characterise --out build/benchmark/all --runs build/benchmark/all_runs
	PYTHONPATH=$(CURDIR) taskset -c 0,1 $(VENV)/bin/python -m ibdomino.characterise --out build/benchmark/two --runs build/benchmark/two_runs

clean:
	rm -rf build
