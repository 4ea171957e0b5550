PYTHON := build/venv/bin/python
export TMPDIR := /tmp

.PHONY: setup test tables channel lane-tt lane1-tt signoff model-benchmark bathtub clean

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

bathtub: setup
	$(PYTHON) tools/plot_bathtub.py doc/bathtub_ss.png

clean:
	rm -rf build
