PYTHON ?= python3
CORNER ?= tt

.PHONY: reference-ends setup test lane bench tables channel plots eye-plots linear-eye-plot model-plots sweep-codes crossed signoff clean logic training-plot scan-plot layout layout-plot extracted flow jtol

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

test:
	$(PYTHON) -m pytest -q

lane: extracted
	signoff sim signoff/wolim.toml lane --corner $(CORNER)

bench: extracted
	signoff sim signoff/wolim.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) -m wolim.tables

channel:
	$(PYTHON) -m wolim.channel_netlist

plots:
	$(PYTHON) -m wolim.plots_channel

# the LA-output eyes of every corner of a lane run, into doc/eye_lane_CORNER.png, and the linear eye
# at the LA input of a front-end run at ss_hot, transistors over the model; RUN_NAME titles them
LANE_RUN ?= build/signoff/wolim/spec/lane
FRONTEND_RUN ?= build/signoff/wolim/spec/frontend
RUN_NAME ?=

eye-plots:
	$(PYTHON) -m wolim.plots_eyes lane $(LANE_RUN) doc $(if $(RUN_NAME),--name "$(RUN_NAME)")

linear-eye-plot:
	$(PYTHON) -m wolim.plots_eyes linear $(FRONTEND_RUN) doc/linear_eye_ss_hot.png --corner ss_hot $(if $(RUN_NAME),--name "$(RUN_NAME)")

model-plots:
	$(PYTHON) -m wolim.model.plots tests/cases/params_tt.json doc/bathtub_tt.png

# the model's jitter tolerance on the parameter sets of tests/cases, three corners, four seeds, two processes
jtol:
	$(PYTHON) -m wolim.model.jtol tests/cases doc/jtol.txt doc/jtol.png $(JTOL_OPTIONS)

logic:
	$(PYTHON) -m wolim.benches.logic

training-plot:
	$(PYTHON) -m wolim.plots_training

# the stock OpenROAD flow of the logic, run in build/flow
flow:
	flow/run.sh build/flow

scan-plot:
	$(PYTHON) -m wolim.plots_scan

sweep-codes: extracted
	signoff sim signoff/wolim.toml codes --corner $(CORNER)

CROSSED_BENCHES ?= ctle demux pi lane startup
CROSSED_CORNERS ?= ss_cold ff_hot tt_wcs tt_bcs

# every bench at every crossed corner, then fail if any run failed
crossed: extracted
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; \
	exit $$status

# the lane at ss_hot and ff_cold with the chip's reference at both ends of its tolerance, four runs
# side by side, then fail if any run failed
REFERENCE_ENDS ?= 0.9 1.1
REFERENCE_CORNERS ?= ss_hot,ff_cold

reference-ends: extracted
	@pids=""; for factor in $(REFERENCE_ENDS); do \
	  WOLIM_REFERENCE_SCALE=$$factor signoff sim signoff/wolim.toml lane --corner $(REFERENCE_CORNERS) -j 2 \
	    --out build/reference-$$factor >build/reference-$$factor.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for factor in $(REFERENCE_ENDS); do tail -n 3 build/reference-$$factor.log; done; \
	exit $$status

# model parameter sets for the tests, from the model bench at each corner, two corners at a time
cases: extracted
	signoff sim signoff/wolim.toml model --corner tt,ss_hot,ff_cold -j 2 --out build/cases
	for corner in tt ss_hot ff_cold; do \
		cp build/cases/spec/model/$$corner/params.json tests/cases/params_$$corner.json || exit 1; \
	done

# the pi bench's sweep and the model's run on the whole deck and on the cut deck at each corner,
# with the largest differences
PI_DECK_CORNERS ?= tt,ss_hot,ff_cold
PI_DECK_JOBS ?= 2

.PHONY: pi-deck-check
pi-deck-check:
	signoff sim signoff/wolim.toml pi_deck_sweep --corner $(PI_DECK_CORNERS) -j $(PI_DECK_JOBS) --out build/pi-deck-sweep
	signoff sim signoff/wolim.toml pi_deck_model --corner $(PI_DECK_CORNERS) -j $(PI_DECK_JOBS) --out build/pi-deck-model

layout:
	$(PYTHON) layout/ctle.py

# Magic's extraction of the drawn CTLE with its parallel fingers merged, which the lane's benches simulate
extracted: layout
	signoff extract signoff/ctle.toml ctle
	$(PYTHON) -m wolim.merge build/extracted/ctle.spice build/extracted/ctle_merged.spice

layout-plot: layout
	$(PYTHON) layout/plot.py

signoff: extracted
	signoff run signoff/wolim.toml

clean:
	rm -rf build
