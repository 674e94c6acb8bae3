# ALPIQ benches and tests

CONFIG ?= signoff/alpiq.toml
CORNER ?= tt
BENCHES = bp channel tune qsweep thd noise idd buffer_loop psrr dac_codes vdta_dc buffer_dc

.PHONY: all test signoff plots $(BENCHES)

all: bp

# One bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Measurement scripts
test:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -v tests

# Every row at every corner
signoff:
	signoff run $(CONFIG)

# Datasheet plot from the last signoff run
plots:
	python3 -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	python3 doc/plots.py
