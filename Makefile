# ==============================================================================
# Makefile  -  Incleva benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/incleva.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)

.PHONY: deps unit test lane interior bench corners clean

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

clean:
	rm -rf build
