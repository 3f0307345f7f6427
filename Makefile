CONFIG := signoff/pautherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/dvbe_core.gds
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: check test gds layout_png signoff lock linearity supply stability icorr_loop clocking chopper sampling_kick conversion model flow reading decimator decimator_case map results cpu plots sweep clean

check: test signoff

# PYTHON WITH PYTEST, WHICH THE MACHINE'S PYTHON LACKS
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# LAYOUT OF THE CORE
gds: $(GDS)

$(GDS): $(wildcard layout/*.py)
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/dvbe_core.py $@

layout_png: $(GDS)
	$(KLAYOUT_PYTHON) layout/png.py $(GDS) doc/dvbe_core_layout.png

# every configuration, each to its own verdict
signoff: $(GDS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

lock:
	signoff lock

# BENCHES AT ONE CORNER
linearity supply stability icorr_loop clocking chopper sampling_kick conversion model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# WHOLE-CHAIN RUNS OUTSIDE CI
# tt at five temperatures, and two fixed-seed mismatch samples of the conversion at tt
# through a scratch configuration that adds a conversion row with samples.
SWEEP := build/sweep/pautherm_sweep.toml
sweep:
	mkdir -p build/sweep
	printf '%s\n' 'include = "$(CONFIG)"' 'name = "pautherm_sweep"' '' '[[spec]]' \
		'name = "conversion_mismatch"' 'figure = "conversion.error_c"' 'min = -2' 'max = 2' \
		'unit = "C"' 'about = "128-cycle conversion error before trim, under mismatch"' \
		'samples = 2' 'stretch = true' 'corners = ["tt"]' 'reason = "fixed-seed mismatch at the typical corner"' > $(SWEEP)
	-signoff sim $(CONFIG) conversion --corner tt --at temp=-40,0,50,85,125 --out build/sweep/temperatures
	-signoff sim $(SWEEP) conversion --corner tt --samples 2 --out build/sweep/mismatch
	cat build/sweep/temperatures/spec/table.md build/sweep/mismatch/spec/table.md

# DECIMATOR THROUGH THE STOCK ORFS FLOW
flow:
	flow/run.sh

reading:
	signoff sim $(CONFIG) conversion --corner tt | grep -E 'reading_c|error_c'

# DECIMATOR
# Icarus runs the self-checking bench and the reset test once; the bench has no corners.
decimator:
	signoff sim $(CONFIG) decimator

# The transistor-level case is copied from the table of a typical conversion run, such as
# the one that make reading leaves.
CONVERSION_TABLE ?= build/signoff/pautherm.sim.conversion/spec/conversion/tt/conversion.txt
CONVERSION_RUN ?= signoff sim $(CONFIG) conversion --corner tt, stock ngspice build, schematic
decimator_case:
	python3 -m pautherm.decimator_cases extract $(CONVERSION_TABLE) --vddd 1.2 --run "$(CONVERSION_RUN)"

# FIXED MAP, FROM THE TYPICAL LINEARITY RUN
# signoff sim exits non-zero when a row misses; the fit fails on its own if the table is missing.
map: $(PYTHON)
	-signoff sim $(CONFIG) linearity --corner tt
	$(PYTHON) -m pautherm.fit_map build/signoff/pautherm.sim.linearity/spec/linearity/tt/linearity_vout.txt \
		--run "signoff sim $(CONFIG) linearity --corner tt, extracted dvbe_core, other blocks schematic, $$(date -u +%F)"

results: $(PYTHON)
	$(PYTHON) -m pautherm.results build/signoff/pautherm/spec --run "$(RUN)"

cpu: $(PYTHON)
	$(PYTHON) -m pautherm.cpu build/signoff/pautherm/spec --cpu build/cpu_seconds.csv --run "$(RUN)"

plots: $(PYTHON)
	$(PYTHON) -m pautherm.plots build/signoff/pautherm/spec --out doc --run "$(RUN)"

clean:
	rm -rf build
