# ALPIQ benches and tests

CONFIG ?= signoff/alpiq.toml
CORNER ?= tt
BENCHES = bp channel tune qsweep thd noise idd buffer_loop psrr dac_codes vdta_dc buffer_dc

.PHONY: all test signoff $(BENCHES)

all: bp

# One bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Measurement scripts
test:
	python3 -m pytest -v tests

# Every row at every corner
signoff:
	signoff run $(CONFIG)
