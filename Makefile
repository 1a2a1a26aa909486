# vistap build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= typical

.PHONY: setup lane model test plots eye-plot signoff generated clean logic-bench logic reset layout layout-plot layout-antenna

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The lane on transistors at one corner, as CI runs it: characterisation, training on the model,
# the transistor lane with the codes found
lane: setup logic-bench layout
	signoff sim signoff/vistap.toml lane --corner $(CORNER)

# Characterisation and training on the model at one corner. The corner's own temperature and
# supplies are given, because the rows at the crossings would otherwise add their points there.
MODEL_AT_typical := --at temp=27 --at vdd=1.2 --at vcc=2.5
MODEL_AT_slow_hot := --at temp=105 --at vdd=1.14 --at vcc=2.375
MODEL_AT_slow_cold := --at temp=-40 --at vdd=1.14 --at vcc=2.375
MODEL_AT_fast_cold := --at temp=-40 --at vdd=1.26 --at vcc=2.625

model: setup logic-bench layout
	$(if $(MODEL_AT_$(CORNER)),,$(error model: no corner named $(CORNER); typical, slow_hot, slow_cold or fast_cold))
	signoff sim signoff/vistap.toml model --corner $(CORNER) $(MODEL_AT_$(CORNER))

test: setup generated logic-bench
	$(PYTHON) -m pytest -q tests

channel/channel.sp: channel/make_channel.py
	$(PYTHON) channel/make_channel.py

# Committed generated files must equal what their generators write now
generated: setup
	$(PYTHON) channel/make_channel.py --check

signoff: setup logic-bench layout
	signoff run signoff/dfe.toml
	signoff run signoff/vistap.toml

clean:
	rm -rf build

# The logic bench: the RTL on the lane model under the C bring-up code, built by Verilator
LANE_MODEL ?= model/lane_model.sv
LOGIC_BENCH := build/logic/vistap_bench
LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv)) $(LANE_MODEL) benches/logic/bench_top.sv
CFLAGS_SW := -std=c11 -Wall -Wextra -Werror -O2

logic-bench: $(LOGIC_BENCH)

build/logic/vistap_bringup.o: sw/vistap_bringup.c sw/vistap.h
	mkdir -p build/logic
	gcc $(CFLAGS_SW) -c $< -o $@

$(LOGIC_BENCH): $(LOGIC_SOURCES) benches/logic/main.cpp build/logic/vistap_bringup.o sw/vistap.h
	rm -rf build/logic/obj
	verilator --cc --exe --build -O2 -j 4 --Mdir build/logic/obj -o vistap_bench \
		--top-module bench_top -CFLAGS "-O2 -I$(CURDIR)/sw" \
		$(LOGIC_SOURCES) benches/logic/main.cpp $(CURDIR)/build/logic/vistap_bringup.o
	cp build/logic/obj/vistap_bench $@

# The model bench at the crossings of the supply and temperature ranges with typical, slow and fast
# transistors, outside CI (about 120 CPU minutes); doc/crossings.md records the last run
.PHONY: crossings
crossings: setup logic-bench layout
	$(PYTHON) benches/crossings.py

# The logic bench and the reset bench, as signoff runs them
logic: setup
	$(PYTHON) benches/logic.py

reset: setup
	$(PYTHON) benches/reset.py

# The drawn dfe block: its GDS, which signoff extracts for every bench that uses dfe, and its plot
LAYOUT_GDS := build/layout/dfe.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(wildcard layout/*.py) $(VENV)/.done
	$(PYTHON) layout/dfe.py $@

# The kit's antenna rules, which signoff does not run on a drawn block
ANTENNA_RUN := build/layout/antenna
layout-antenna: $(LAYOUT_GDS)
	rm -rf $(ANTENNA_RUN)
	mkdir -p $(ANTENNA_RUN)
	python3 $${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(LAYOUT_GDS) \
		--topcell=dfe --antenna_only --run_dir=$(ANTENNA_RUN) > $(ANTENNA_RUN)/run.log 2>&1 \
		|| { cat $(ANTENNA_RUN)/run.log; echo "layout-antenna: the kit's antenna deck did not run"; exit 1; }
	test -f $(ANTENNA_RUN)/dfe_dfe_antenna.lyrdb || { echo "layout-antenna: no antenna report"; exit 1; }
	if grep -q "<item>" $(ANTENNA_RUN)/dfe_dfe_antenna.lyrdb; then \
		echo "layout-antenna: violations in $(ANTENNA_RUN)/dfe_dfe_antenna.lyrdb"; exit 1; fi
	@echo "layout-antenna: the kit's antenna deck found no violation in $(LAYOUT_GDS)"

layout-plot: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) doc/plots/dfe_layout.png

plots: setup
	$(PYTHON) channel/plot_channel.py build/plots/channel

# The eye at the data latch inputs, from the folder of the last lane run at CORNER
eye-plot: setup
	$(PYTHON) benches/plot_eye.py build/signoff/vistap.sim.lane/spec/lane/$(CORNER) \
		--output doc/plots/eye_$(CORNER).png --run "signoff sim signoff/vistap.toml lane --corner $(CORNER)"

# Figures of the real-number model at typical: the link budget, and the training and bathtub plots
# of the logic trained on the same parameter file
.PHONY: budget training-plot bathtub-plot
MODEL_PARAMS := tests/cases/model/typical.params
MODEL_PLOTS := build/model_plots
MODEL_TRAIN = $(LOGIC_BENCH) +case=train +params=$(MODEL_PARAMS) +timeout_adapt=6250 +k=$$(awk '$$1 == "k" { print $$2 }' $(MODEL_PARAMS))

budget: setup
	$(PYTHON) model/link_budget.py build/budget --params $(MODEL_PARAMS)

training-plot: setup $(LOGIC_BENCH)
	rm -rf $(MODEL_PLOTS)/training
	mkdir -p $(MODEL_PLOTS)/training
	train="$(MODEL_TRAIN) +trace=$(MODEL_PLOTS)/training/train.trace"; \
	$$train > $(MODEL_PLOTS)/training/train.txt || { cat $(MODEL_PLOTS)/training/train.txt; exit 1; }; \
	$(PYTHON) model/plot_training.py $(MODEL_PLOTS)/training/train.trace --output doc/plots/training_typical.png \
		--run "make training-plot, which ran $$train"

# Every PI code with the other codes held where the train run left them. The model prints its
# latch offsets, which the dumps leave out, so they are taken from the first run's output.
bathtub-plot: setup $(LOGIC_BENCH)
	rm -rf $(MODEL_PLOTS)/bathtub
	mkdir -p $(MODEL_PLOTS)/bathtub
	train="$(MODEL_TRAIN)"; \
	$$train > $(MODEL_PLOTS)/bathtub/train.txt || { cat $(MODEL_PLOTS)/bathtub/train.txt; exit 1; }; \
	codes=$$(for name in tcode dt iir tau; do sed -n "s/^$$name = \([0-9]*\)$$/+$$name=\1/p" $(MODEL_PLOTS)/bathtub/train.txt; done); \
	pi=$$(sed -n 's/^pi_data = \([0-9]*\)$$/\1/p' $(MODEL_PLOTS)/bathtub/train.txt); \
	if [ $$(echo $$codes | wc -w) -ne 4 ] || [ -z "$$pi" ]; then echo "bathtub-plot: the train run printed no codes"; exit 1; fi; \
	fixed="$(LOGIC_BENCH) +case=fixed +params=$(MODEL_PARAMS) $$codes +run_ui=2048"; \
	for code in $$(seq 0 63); do \
		$$fixed +pi_data=$$code +dump=$(MODEL_PLOTS)/bathtub/pi$$code.dump > $(MODEL_PLOTS)/bathtub/pi$$code.txt \
			|| { cat $(MODEL_PLOTS)/bathtub/pi$$code.txt; exit 1; }; \
	done; \
	offsets=$$(sed -n 's/^lane_model: latch offsets \([-0-9.]*\) \([-0-9.]*\) .*/\1 \2/p' $(MODEL_PLOTS)/bathtub/pi0.txt); \
	$(PYTHON) model/plot_bathtub.py $(MODEL_PLOTS)/bathtub/pi*.dump --params $(MODEL_PARAMS) --offsets-mv $$offsets \
		--trained-pi $$pi --output doc/plots/bathtub_typical.png \
		--run "make bathtub-plot, which ran $$fixed +pi_data=N +dump=$(MODEL_PLOTS)/bathtub/piN.dump for N from 0 to 63 with the codes that $$train printed"
