PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test lane bench tables channel plots sweep-codes signoff clean

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

test:
	$(PYTHON) -m pytest -q

lane:
	signoff sim signoff/wolim.toml lane --corner $(CORNER)

bench:
	signoff sim signoff/wolim.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m wolim.tables

channel:
	$(PYTHON) -m wolim.channel_netlist

plots:
	$(PYTHON) -m wolim.plots_channel

sweep-codes:
	signoff sim signoff/wolim.toml codes --corner $(CORNER)

signoff:
	signoff run signoff/wolim.toml

clean:
	rm -rf build
