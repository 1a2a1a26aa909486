# vistap build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= typical

.PHONY: setup lane test plots eye-plot signoff generated clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The lane on transistors at one corner, as CI runs it
lane: setup
	signoff sim signoff/vistap.toml lane --corner $(CORNER)

test: setup generated
	$(PYTHON) -m pytest -q tests

channel/channel.sp: channel/make_channel.py
	$(PYTHON) channel/make_channel.py

# Committed generated files must equal what their generators write now
generated: setup
	$(PYTHON) channel/make_channel.py --check

signoff: setup
	signoff run signoff/vistap.toml

clean:
	rm -rf build

plots: setup
	$(PYTHON) channel/plot_channel.py build/plots/channel

# The eye at the data latch inputs, from the folder of the last lane run at CORNER
eye-plot: setup
	$(PYTHON) benches/plot_eye.py build/signoff/vistap.sim.lane/spec/lane/$(CORNER) \
		--output doc/plots/eye_$(CORNER).png --run "signoff sim signoff/vistap.toml lane --corner $(CORNER)"
