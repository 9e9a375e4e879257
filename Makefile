# ==============================================================================
# Makefile  -  Incleva benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/incleva.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)

.PHONY: deps unit test lane bench corners clean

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

lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)
	$(PYTHON) tools/plot_eye.py build/signoff/incleva.sim.lane/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png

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
