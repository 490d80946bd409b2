PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test lane bench tables channel plots model-plots sweep-codes crossed signoff clean logic training-plot layout layout-plot

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

test:
	$(PYTHON) -m pytest -q

lane: layout
	signoff sim signoff/wolim.toml lane --corner $(CORNER)

bench: layout
	signoff sim signoff/wolim.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m wolim.tables

channel:
	$(PYTHON) -m wolim.channel_netlist

plots:
	$(PYTHON) -m wolim.plots_channel

model-plots:
	$(PYTHON) -m wolim.model.plots tests/cases/params_tt.json doc/bathtub_tt.png

logic:
	$(PYTHON) -m wolim.benches.logic

training-plot:
	$(PYTHON) -m wolim.plots_training

sweep-codes: layout
	signoff sim signoff/wolim.toml codes --corner $(CORNER)

CROSSED_BENCHES ?= ctle demux pi
CROSSED_CORNERS ?= ss_cold ff_hot tt_wcs tt_bcs

# every bench at every crossed corner, then fail if any run failed
crossed: layout
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; \
	exit $$status

# model parameter sets for the tests, from the model bench at each corner, two corners at a time
cases: layout
	signoff sim signoff/wolim.toml model --corner tt,ss_hot,ff_cold -j 2 --out build/cases
	for corner in tt ss_hot ff_cold; do \
		cp build/cases/spec/model/$$corner/params.json tests/cases/params_$$corner.json || exit 1; \
	done

layout:
	$(PYTHON) layout/ctle.py

layout-plot: layout
	$(PYTHON) layout/plot.py

signoff: layout
	signoff run signoff/wolim.toml

clean:
	rm -rf build
