CONFIG := signoff/pautherm.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: check test signoff lock linearity supply stability conversion reading map results clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

# BENCHES AT ONE CORNER
linearity supply stability conversion:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

reading:
	signoff sim $(CONFIG) conversion --corner tt | grep -E 'reading_c|error_c'

# FIXED MAP, FROM THE TYPICAL LINEARITY RUN
map:
	signoff sim $(CONFIG) linearity --corner tt
	$(PYTHON) -m pautherm.fit_map build/signoff/pautherm.sim.linearity/spec/linearity/tt/linearity_vout.txt \
		--run "signoff sim $(CONFIG) linearity --corner tt, schematic, $$(date -u +%F)"

results:
	$(PYTHON) -m pautherm.results build/signoff/pautherm/spec --run "$(RUN)"

clean:
	rm -rf build
