PYTHON := build/venv/bin/python
export TMPDIR := /tmp

.PHONY: setup test tables channel lane-tt lane1-tt signoff model-benchmark bathtub supply-domains wire-study noise-study crossed-corners mission-data logic flow layout-plots logic-parameters training-trace run-times clean

setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

tables: setup
	$(PYTHON) tools/device_tables.py

channel: setup
	$(PYTHON) channel/generate.py

lane-tt: setup
	signoff sim signoff/arcplate.toml lane_4mm --corner tt

lane1-tt: setup
	signoff sim signoff/arcplate.toml lane_1mm --corner tt

signoff: setup
	signoff run signoff/arcplate.toml

model-benchmark: setup
	$(PYTHON) -m arcplate.model

# the bathtub at the trained code of the link_model bench's run at ss
bathtub: setup
	$(PYTHON) -u benches/link_model.py --corner ss
	$(PYTHON) tools/plot_bathtub.py doc/bathtub_ss.png --run build/run/link_model/ss

logic: setup
	signoff sim signoff/arcplate.toml logic

# both logic tops through the OpenROAD flow, one after the other, as signoff runs their benches
flow: setup
	signoff sim signoff/arcplate.toml flow_rx
	signoff sim signoff/arcplate.toml flow_tx

# metal 2 to 7 of both routed tops, from the final GDS in each flow bench's run folder
# (needs the klayout module of $PYTHON_EXE)
FLOW_RUN_RX ?= build/signoff/arcplate.sim.flow_rx/spec/flow_rx/tt
FLOW_RUN_TX ?= build/signoff/arcplate.sim.flow_tx/spec/flow_tx/tt
layout-plots:
	$${PYTHON_EXE:?PYTHON_EXE is not set} tools/plot_layout.py $(FLOW_RUN_RX) doc/layout_rx.png \
		--width 600 --layers $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp
	$${PYTHON_EXE:?PYTHON_EXE is not set} tools/plot_layout.py $(FLOW_RUN_TX) doc/layout_tx.png \
		--width 600 --layers $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp

# regenerates benches/logic/parameters_tt.json from a fresh characterisation at tt
logic-parameters: setup
	$(PYTHON) tools/logic_parameters.py

# the training trace from the link_model bench's run at tt
training-trace: setup
	$(PYTHON) -u benches/link_model.py --corner tt
	$(PYTHON) tools/plot_training.py doc/training_trace_tt.png

run-times: setup
	$(PYTHON) tools/run_times.py build/signoff/arcplate

clean:
	rm -rf build

# lane_4mm at tt with the two dies at opposite ends of their supply range
supply-domains: setup
	mkdir -p build/supply_domains
	ARCPLATE_SUPPLY="vdd=0.735,vddtx=0.665" $(PYTHON) -u benches/lane.py lane_4mm --corner tt \
		--out build/supply_domains/rx_high > build/supply_domains/rx_high.log
	ARCPLATE_SUPPLY="vdd=0.665,vddtx=0.735" $(PYTHON) -u benches/lane.py lane_4mm --corner tt \
		--out build/supply_domains/rx_low > build/supply_domains/rx_low.log

# lane_4mm at ss on random neighbour data of three seeds, then with -25 ps of
# skew, then at a second mismatch seed, one run after another; every run is
# recorded even when one fails.
# Mismatch seed 22's data receiver has a middle trim step 2.2 to 2.3 mean steps
# wide at every corner, so calibration leaves it the largest residual of the 64
# at ff (1.07 mV), while calibration leaves both receivers of the seed that the
# bench finds worst at ss within half a step. The two cover both cases.
MISSION_SEEDS ?= 7 2026 1
SECOND_MISMATCH_SEED ?= 22
mission-data: setup
	mkdir -p build/mission_data
	status=0; \
	for seed in $(MISSION_SEEDS); do \
		$(PYTHON) -u benches/lane.py lane_4mm --corner ss --neighbours random:$$seed \
			--out build/mission_data/random_$$seed > build/mission_data/random_$$seed.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -u benches/lane.py lane_4mm --corner ss --skew-ps -25 \
		--out build/mission_data/skew_minus_25 > build/mission_data/skew_minus_25.log 2>&1 || status=1; \
	$(PYTHON) -u benches/lane.py lane_4mm --corner ss --mismatch-seed $(SECOND_MISMATCH_SEED) \
		--out build/mission_data/mismatch_$(SECOND_MISMATCH_SEED) \
		> build/mission_data/mismatch_$(SECOND_MISMATCH_SEED).log 2>&1 || status=1; \
	exit $$status

# margin benches with the estimated wire loads, the receiver's doubled and all doubled;
# the table is written even when a run fails
wire-study: setup
	$(PYTHON) tools/wire_study.py run; status=$$?; \
		$(PYTHON) tools/wire_study.py table && exit $$status

# lane_4mm at ss and tt with both dies' supply networks and with ideal supplies;
# the table is written even when a run fails
noise-study: setup
	$(PYTHON) tools/noise_study.py run; status=$$?; \
		$(PYTHON) tools/noise_study.py table && exit $$status

# block benches at the crossed corners of benches/crossed_corners.toml (about 30 minutes on 2 cores);
# the page is written even when a run fails
crossed-corners: setup
	$(PYTHON) tools/crossed_corners.py run; status=$$?; \
		$(PYTHON) tools/crossed_corners.py doc && exit $$status
