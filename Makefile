# ==============================================================================
# Makefile  -  Incleva benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/incleva.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)

.PHONY: deps unit test lane interior bench corners characterise crossed clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------

# the eye is drawn even when a row misses, and the bench's status is kept
lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) -j 2 --out build/sim/lane_$(CORNER); status=$$?; \
	$(PYTHON) tools/plot_eye.py build/sim/lane_$(CORNER)/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png && exit $$status

# the transistor lane at points inside the corners, recorded under runs/ with failures too
INTERIOR := tt_105c_1v71:105:1.71 tt_85c_1v80:85:1.80

interior: deps
	mkdir -p runs
	for point in $(INTERIOR); do \
	  name=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  $(SIGNOFF) sim $(CONFIG) lane --corner tt --at temp=$$temp --at vdd=$$vdd -j 2 \
	    --out build/sim/lane_$$name > runs/lane_$$name.txt 2>&1; \
	  echo "exit $$?" >> runs/lane_$$name.txt; \
	done

bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every corner of one bench, recorded under runs/ with failures too
corners: deps
	mkdir -p runs
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $$corner > runs/$(BENCH)_$$corner.txt 2>&1; \
	  echo "exit $$?" >> runs/$(BENCH)_$$corner.txt; \
	done

# the model's parameters at every locked corner, one run at a time, recorded
# under runs/characterise with each run's printed figures
characterise: deps
	mkdir -p runs/characterise
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) characterise --corner $$corner -j 1 --out build/sim/characterise_$$corner \
	    > runs/characterise/$$corner.txt 2>&1 || exit 1; \
	  cp build/sim/characterise_$$corner/spec/characterise/$$corner/model.params runs/characterise/$$corner.params; \
	done

# ------------------------------------------------------------------------------
# Crossed corners, recorded under runs/crossed
# ------------------------------------------------------------------------------

# Every block's shortest bench at the corners of corners/crossed.toml, one run
# at a time. The demultiplexer costs about 2.5 CPU minutes a run and takes
# three of the crossings.
CROSSED_CORNERS ?= ss_cold_highv ff_hot_lowv tt_cold_lowv tt_cold tt_cold_highv \
                   tt_hot_lowv tt_hot tt_hot_highv ss_cold_rclow ss_hot_rclow \
                   ff_hot_rchigh ff_cold_rchigh
CROSSED_BENCHES ?= bias ctle latch xor cp pdgain vco detector clocking
CROSSED_DEMUX   ?= tt_hot_lowv ff_hot_lowv ss_cold_rclow

crossed: deps
	@failed=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    tools/crossed.sh $$bench $$corner || failed=$$((failed + 1)); \
	  done; \
	done; \
	for corner in $(CROSSED_DEMUX); do \
	  tools/crossed.sh demux $$corner || failed=$$((failed + 1)); \
	done; \
	$(PYTHON) tools/crossed_table.py runs/crossed runs/crossed/figures.md; \
	echo "crossed: $$failed runs exited non-zero, figures in runs/crossed/figures.md"; \
	test $$failed -eq 0

clean:
	rm -rf build
