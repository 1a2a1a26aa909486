# vistap build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= typical

.PHONY: setup lane test plots signoff generated clean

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
