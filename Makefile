CONFIG := signoff/pautherm.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: check test signoff lock linearity supply stability clocking chopper sampling_kick conversion reading map results cpu clean

check: test signoff

# PYTHON WITH PYTEST, WHICH THE MACHINE'S PYTHON LACKS
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

# BENCHES AT ONE CORNER
linearity supply stability clocking chopper sampling_kick conversion:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

reading:
	signoff sim $(CONFIG) conversion --corner tt | grep -E 'reading_c|error_c'

# FIXED MAP, FROM THE TYPICAL LINEARITY RUN
# signoff sim exits non-zero when a row misses; the fit fails on its own if the table is missing.
map: $(PYTHON)
	-signoff sim $(CONFIG) linearity --corner tt
	$(PYTHON) -m pautherm.fit_map build/signoff/pautherm.sim.linearity/spec/linearity/tt/linearity_vout.txt \
		--run "signoff sim $(CONFIG) linearity --corner tt, schematic, $$(date -u +%F)"

results: $(PYTHON)
	$(PYTHON) -m pautherm.results build/signoff/pautherm/spec --run "$(RUN)"

cpu: $(PYTHON)
	$(PYTHON) -m pautherm.cpu build/signoff/pautherm/spec --run "$(RUN)"

clean:
	rm -rf build
