# Sikir: lane, model, logic, tests and sign-off
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt
CONFIG := signoff/sikir.toml
ENV := $(filter $(VENV)/bin/python,$(PYTHON))

.PHONY: all lane model model-split model-tables logic logic-reset logic-reference synth plots check tables channel \
	driver deskew deskew-step clock clock-drift retime demux xtalk offset sim extract signoff lock clean \
	layout layout-plot slicer slicer-merge

all: check

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# whole transistor lane at one corner on the logic's codes, eye plot and aperture scan in build/
lane: $(ENV)
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot --scan

# statistical eye from block runs at one corner, bathtub in build/
model: $(ENV)
	$(PYTHON) benches/model.py --corner $(CORNER) --plot

# model-to-lane eye height gap by block, on the lane run in build/lane/<corner>/ at its deskew code
model-split: $(ENV)
	$(PYTHON) benches/model_split.py --corner $(CORNER) --code $(CODE)

# committed model tables and bathtubs, after a circuit change
model-tables: $(ENV)
	for corner in tt ss ff; do $(PYTHON) benches/model.py --corner $$corner --write-tables --plot-doc || exit 1; done

logic: $(ENV)
	$(PYTHON) -m sikir.logic

logic-reset: $(ENV)
	$(PYTHON) -m sikir.logic --reset

logic-reference: $(ENV)
	$(PYTHON) -m sikir.logic --reference $(CORNER)

# both logic tops through Yosys on the kit's slow library, into build/synth/
synth: $(ENV)
	$(PYTHON) benches/synth.py

# committed plots: eyes at every corner and the training trace
plots: $(ENV)
	for corner in tt ss ff; do $(PYTHON) benches/lane.py --corner $$corner --doc-plot || exit 1; done
	$(PYTHON) -m sikir.logic --plot

check: $(ENV)
	$(PYTHON) -m pytest -q tests

tables: $(ENV)
	$(PYTHON) tables/generate.py

channel: $(ENV)
	$(PYTHON) benches/channel.py --plot

driver: $(ENV)
	$(PYTHON) -m sikir.spice benches/driver.sp --corner $(CORNER) --cells tx_driver coil_clamp

deskew: $(ENV)
	$(PYTHON) -m sikir.spice benches/deskew.sp --corner $(CORNER) \
	  --cells clk_driver coil_clamp rx_bias clk_rx_amp clk_spine deskew_line rx_div2

deskew-step: $(ENV)
	$(PYTHON) benches/deskew_step.py --corner ss

clock: $(ENV)
	$(PYTHON) benches/clock.py --corner $(CORNER)

# clock path delay at code 64 over supply and temperature, into build/clock_drift/
clock-drift: $(ENV)
	while read corner vdd temp; do \
	  $(PYTHON) benches/clock.py --corner $$corner --vdd $$vdd --temp $$temp \
	    --folder build/clock_drift/$${corner}_$${vdd}_$${temp} || exit 1; \
	done < benches/clock_drift.txt

retime: $(ENV)
	$(PYTHON) benches/retime.py --corner $(CORNER)

demux: $(ENV)
	$(PYTHON) benches/demux.py --corner $(CORNER)

xtalk: $(ENV)
	$(PYTHON) benches/xtalk.py --corner ss

# the twenty mismatch samples at tt, one after the other
offset: $(ENV)
	for seed in $$(seq 1 20); do $(PYTHON) benches/offset.py --seed $$seed || exit 1; done

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# drawn slicer into build/gds/
layout: $(ENV)
	$(PYTHON) layout/rx_slicer.py

# committed picture of the drawn slicer, through KLayout's Python
layout-plot: layout
	$${PYTHON_EXE:?PYTHON_EXE names a Python with the klayout module} layout/plot.py build/gds/rx_slicer.gds \
	  --out doc/plots/rx_slicer_layout.png

# decision time of the drawn slicer at one corner
slicer: layout
	$(MAKE) extract
	signoff sim signoff/rx_slicer.toml slicer --corner $(CORNER)

# the slicer's decisions on the merged netlist against Magic's, at one corner
slicer-merge: layout
	$(MAKE) extract
	signoff sim signoff/rx_slicer.toml slicer_merge --corner $(CORNER)

# netlists of the drawn cells into build/extracted/: Magic's, and the slicer's with its
# fingers merged by m, which the benches simulate
extract: $(ENV)
	signoff extract $(CONFIG) -D merged_slicer=
	$(PYTHON) -m sikir.fingers build/extracted/rx_slicer.spice build/extracted/rx_slicer_merged.spice

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
