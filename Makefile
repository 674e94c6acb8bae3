# ALPIQ benches and tests

CONFIG ?= signoff/alpiq.toml
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 1
LAYOUT_PYTHON ?= $(PYTHON_EXE)
PIP = python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir

BENCHES = bp channel tune qsweep qsweep_mismatch thd noise idd buffer_loop psrr buffer_dc model model_typical
CROSSING_BENCHES = bp tune dac_codes buffer_dc buffer_loop
CROSSING_CORNERS = ff_hot_low_supply ss_cold_high_supply ss_cold_fast_passives ff_hot_slow_passives
WRITERS = ip/write_f0dac.py ip/write_qdac.py ip/write_vdta.py benches/write_dac_codes.py

.PHONY: all test generate layout layout-plots signoff plots crossings continuation-check gate-leakage dynamic-range settling mismatch vcm-impedance results \
	$(BENCHES) vdta_dc vdta_gm cint_value

all: bp

# One bench at one corner
# SAMPLES=30 adds the mismatch samples of a row that has them, JOBS the cores they share.
# Every bench builds the netlists and layouts that it simulates first.
$(BENCHES) vdta_dc vdta_gm cint_value: generate layout

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

vdta_dc:
	signoff sim signoff/vdta_bias.toml $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

vdta_gm:
	signoff sim signoff/vdta_first.toml $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

cint_value:
	signoff sim signoff/cint.toml $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

# Measurement scripts
test:
	$(PIP) -r requirements.txt
	python3 -m pytest -v tests

# Generated netlists into build/generated, which signoff holds equal to the committed ones
generate:
	for writer in $(WRITERS); do python3 $$writer build/generated || exit 1; done

# Drawn cells into build/gds
layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	for script in layout/cint.py layout/vdta.py; do $(LAYOUT_PYTHON) $$script || exit 1; done

# Pictures of the drawn cells into doc, with a scale bar and a caption
layout-plots: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/vdta_first.gds vdta_first layout/vdta.py doc/vdta_layout.png
	$(LAYOUT_PYTHON) layout/plot.py build/gds/cint.gds cint layout/cint.py doc/cint_layout.png

# Every configuration, as CI runs it
signoff: generate layout
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# Datasheet plots from the last signoff run
plots:
	$(PIP) -r doc/requirements.txt
	python3 doc/plots.py

# README, datasheet and pending figures from the last signoff run
results:
	python3 doc/results.py --write

# Shortest block benches at the crossings of the corner ranges, outside CI
crossings: generate layout
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$$bench.$$corner; \
		done; \
		signoff sim runs/crossings.toml vdta_dc --corner $$corner --samples 0 -j 1 --schematic --out build/crossings/vdta_dc.$$corner; \
	done

# Plain operating point against the continuation at tt and ff_cold, outside CI
continuation-check:
	for corner in tt ff_cold; do \
		for bench in bp_first bp_plain bp_continued noise_plain noise_continued; do \
			signoff sim runs/plain_op.toml $$bench --corner $$corner --samples 0 -j 1 --out build/plain_op/$$bench.$$corner; \
		done; \
	done

# Gate leakage of a VDTA bias line at every corner, outside CI
gate-leakage:
	for corner in tt ss_hot ff_cold ss_cold ff_hot; do \
		signoff sim runs/gate_leakage.toml gate_leakage --corner $$corner --samples 0 -j 1 --out build/gate_leakage/$$corner; \
	done

# Input at 1 % THD and dynamic range at one corner, a stretch row outside CI
dynamic-range:
	signoff sim runs/dynamic_range.toml thd_amplitude --corner $(CORNER) --samples 0 -j 1

# f0 spread over 200 mismatch samples of bp at tt with its confidence interval, outside CI
# The first 30 seeds are those of the f0_sigma row. JOBS=8 shares the samples out.
mismatch: generate layout
	signoff sim $(CONFIG) bp --corner tt --samples 200 -j $(JOBS) --out build/mismatch
	python3 doc/mismatch.py build/mismatch --samples 200 --commit "$$(git rev-parse --short HEAD)" --write

# Settling from a supply ramp at Q codes 7 and 0 at one corner, outside CI
settling: generate layout
	signoff sim runs/settling.toml settling --corner $(CORNER) --samples 0 -j 1

# Channel with VCM through stepped source impedances at one corner, outside CI
vcm-impedance: generate layout
	for bench in vcm_response vcm_distortion vcm_qsweep; do \
		signoff sim runs/vcm_impedance.toml $$bench --corner $(CORNER) --samples 0 -j 1 --out build/vcm_impedance/$$bench.$(CORNER) || exit 1; \
	done
