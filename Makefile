# ==============================================================================
# Makefile  -  Incleva benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/incleva.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)

.PHONY: deps model unit test gds pex lane interior bench corners characterise characterised crossed half_clock clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

unit: deps model
	$(PYTHON) -m pytest -q tests

# the drawn ring alone first, then the lane; both verdicts count
test: unit pex characterised
	$(SIGNOFF) run signoff/vco.toml; ring=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "==== signoff/pending ===="; cat signoff/pending; \
	if [ $$ring -ne 0 ]; then exit $$ring; fi; exit $$status

# ------------------------------------------------------------------------------
# VCO layout, judged by signoff/vco.toml
# ------------------------------------------------------------------------------

gds: deps
	mkdir -p build/gds
	$(PYTHON) layout/vco.py build/gds/vco.gds

# C-only extraction with the poly resistor heads that Magic leaves out. Magic
# also puts met4-to-met3 overlap between the plates of every MIM, which the
# kit's model already holds, so build/pex has it taken out. build/pex_magic
# keeps it, for runs on Magic's own capacitance.
pex: gds
	$(SIGNOFF) extract signoff/vco.toml vco -D pex=
	$(PYTHON) -m incleva.pex_heads vco cells/vco.spice build/extracted/vco.spice build/pex_magic/vco.spice
	$(PYTHON) -m incleva.pex_mim build/pex_magic/vco.spice build/pex/vco.spice

# ------------------------------------------------------------------------------
# Bit-level model around the Verilated logic
# ------------------------------------------------------------------------------

# rtl/files.f lists the logic in the order Verilator must read it. The train
# bench calls this target itself under a lock, so a patched rtl/ rebuilds
# before it runs.
RTL_FILES    := $(shell cat rtl/files.f 2>/dev/null)
MODEL_DIR    := build/model
MODEL_OBJ    := $(MODEL_DIR)/cxx
MODEL_CORE   := params blocks stimulus lane_model
MODEL_DRIVER := bench train transistor_lane logic_cases
MODEL_HDRS   := $(wildcard model/*.h model/tests/*.h)
MODEL_CXX    := g++ -std=c++17 -O2 -Wall -Wextra
VERILATOR    ?= verilator
VL_ROOT       = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

objects = $(patsubst %,$(MODEL_OBJ)/%.o,$(1))

model: $(MODEL_DIR)/incleva_model $(MODEL_DIR)/model_test

$(MODEL_DIR)/obj/Vincleva_logic__ALL.a: rtl/files.f $(RTL_FILES)
	rm -rf $(MODEL_DIR)/obj && mkdir -p $(MODEL_DIR)/obj
	$(VERILATOR) --cc --build -O2 -Wno-fatal --top-module incleva_logic --Mdir $(MODEL_DIR)/obj \
	  -CFLAGS "-std=c++17 -O2" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(RTL_FILES)

$(MODEL_OBJ)/%.o: model/%.cpp $(MODEL_HDRS)
	mkdir -p $(MODEL_OBJ)
	$(MODEL_CXX) -c $< -o $@

$(MODEL_OBJ)/%.o: model/tests/%.cpp $(MODEL_HDRS)
	mkdir -p $(MODEL_OBJ)
	$(MODEL_CXX) -c $< -o $@

$(MODEL_OBJ)/verilated_logic.o: model/verilated_logic.cpp $(MODEL_HDRS) $(MODEL_DIR)/obj/Vincleva_logic__ALL.a
	mkdir -p $(MODEL_OBJ)
	$(MODEL_CXX) -I$(MODEL_DIR)/obj -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd -c $< -o $@

$(MODEL_DIR)/incleva_model: $(call objects,$(MODEL_CORE) $(MODEL_DRIVER) main verilated_logic) \
                            $(MODEL_DIR)/obj/Vincleva_logic__ALL.a
	$(MODEL_CXX) $^ $(MODEL_DIR)/obj/libverilated.a -pthread -o $@

# the unit tests run without Verilator
$(MODEL_DIR)/model_test: $(call objects,$(MODEL_CORE) bench test_model)
	$(MODEL_CXX) $^ -o $@

$(MODEL_DIR)/cases_test: $(call objects,$(MODEL_CORE) bench logic_cases test_cases)
	$(MODEL_CXX) $^ -o $@

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------

# the eye is drawn even when a row misses, and the bench's status is kept
lane: deps pex
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) -j 2 --out build/sim/lane_$(CORNER); status=$$?; \
	$(PYTHON) tools/plot_eye.py build/sim/lane_$(CORNER)/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png && exit $$status

# the transistor lane at points inside the corners, recorded under runs/ with failures too
INTERIOR := tt_105c_1v71:105:1.71 tt_85c_1v80:85:1.80

interior: deps pex
	mkdir -p runs
	for point in $(INTERIOR); do \
	  name=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  $(SIGNOFF) sim $(CONFIG) lane --corner tt --at temp=$$temp --at vdd=$$vdd -j 2 \
	    --out build/sim/lane_$$name > runs/lane_$$name.txt 2>&1; \
	  echo "exit $$?" >> runs/lane_$$name.txt; \
	done

bench: deps pex
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every corner of one bench, recorded under runs/ with failures too
corners: deps pex
	mkdir -p runs
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $$corner > runs/$(BENCH)_$$corner.txt 2>&1; \
	  echo "exit $$?" >> runs/$(BENCH)_$$corner.txt; \
	done

# the model's parameters at every locked corner, one run at a time, recorded
# under runs/characterise with each run's printed figures; each file's first
# line names its generator and the digest of the circuits it was made from
characterise: deps pex
	mkdir -p runs/characterise build/sim
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) characterise --corner $$corner -j 1 --out build/sim/characterise_$$corner \
	    > build/sim/characterise_$$corner.txt 2>&1 || exit 1; \
	  $(PYTHON) -m incleva.characterise record $$corner \
	    build/sim/characterise_$$corner/spec/characterise/$$corner/model.params \
	    build/sim/characterise_$$corner.txt runs/characterise || exit 1; \
	done

# The model's parameters, made once a build by the characterise bench at every
# corner of the train and lane benches (the row relock_time_ff_hot_lowv adds
# ff at 105 C and 1.71 V), all at once, one thread each, into
# build/characterised. Each file's second line names the digest of its inputs,
# the netlists and models signoff handed the bench and the characterisation's
# code; the train and lane benches read the file whose digest is their own and
# characterise afresh where none is. CHARACTERISED=tt: makes one corner.
CHARACTERISED ?= tt: ss_hot: ss_cold: ff_cold: ff_cold:105:1.71

characterised: deps pex
	rm -rf build/characterised build/sim/characterised && mkdir -p build/characterised build/sim/characterised
	echo $(CHARACTERISED) | tr ' ' '\n' | xargs -P $$(nproc) -I POINT tools/characterised.sh POINT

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

crossed: deps pex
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

# The half-speed clock on the running ring at the locked corners and every
# crossing, recorded under runs/crossed, one ngspice run a thread. CI runs it
# at tt, 105 C and 1.71 V only.
HALF_CLOCK_CORNERS ?= tt ss_hot ss_cold ff_cold $(CROSSED_CORNERS) ff_hot_highv

half_clock: deps pex
	echo $(HALF_CLOCK_CORNERS) | tr ' ' '\n' | xargs -P $$(nproc) -I CORNER tools/crossed.sh half_clock CORNER; \
	status=$$?; $(PYTHON) tools/crossed_table.py runs/crossed runs/crossed/figures.md; exit $$status

clean:
	rm -rf build
