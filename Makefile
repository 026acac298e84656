CONFIG ?= signoff/passo_sigma.toml
BENCH ?= modulator_dc
CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all dc sim loop tone model-tone sweep quantizer decimator flow crossings layout test pytest signoff clean

all: test

# main job: the whole modulator converting the three DC inputs at tt. MODE=1 runs the level above
# with both modes (circuits/modulator_mode.spice) in the three-level mode at CORNER, outside CI;
# dac and comparator serve the block runs of its model step.
MODE ?= 0
MODE1_CELLS = "integrator1", "integrator2", "dac_half", "dac_fixed", "bias", "decision", "taps", "element_logic", "dac", "comparator"
dc: layout
ifeq ($(MODE),1)
	mkdir -p build/dc
	{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "modulator_dc_mode1"' \
	  'command = "python3 benches/modulator_dc.py --mode 1"' 'cell = [$(MODE1_CELLS)]'; } > build/dc/mode1.toml
	signoff sim build/dc/mode1.toml modulator_dc_mode1 --corner $(CORNER) --samples 0 --at vin=-0.5,0,0.5
else
	signoff sim $(CONFIG) modulator_dc --corner tt --samples 0
endif

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m model.loop_search --top 20 > doc/loop_search.md

# whole transistor modulator on a -6 dBFS tone for 2^12 clocks, outside CI, with the corner's
# int1_noise density at the input and 5 ps rms on every clock edge from SEED (QUIET=1 for
# neither), on the view CI simulates (VIEW=--schematic for the schematic), then the ideal
# loop's prediction for the same record at the corner's RC and loop delay
RHO ?= 1.0
ALPHA ?= 0.54
K0 ?= 1.3
SEED ?= 1
SEEDS ?= 16
QUIET ?=
VIEW ?=
TONE_NAME = tone_$(CORNER)$(if $(QUIET),_quiet,_seed$(SEED))
tone: layout
	mkdir -p build/tone
	{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "modulator_tone"' \
	  'command = "python3 benches/modulator_tone.py $(if $(QUIET),--quiet,--seed $(SEED))"' \
	  'cell = ["integrator1", "integrator2", "comparator", "dac", "dac_fixed", "bias"]' 'minutes = 600'; } > build/tone/$(TONE_NAME).toml
	signoff sim build/tone/$(TONE_NAME).toml modulator_tone --corner $(CORNER) --samples 0 $(VIEW)
	$(PYTHON) -m model.loop --predict --rho $(RHO) --alpha $(ALPHA) --k0 $(K0) --k1 2.2 --scaling track

# the model on the same 2^12-clock record as make tone over SEEDS noise and jitter seeds (QUIET=1
# for one quiet record), and SNDR against amplitude from -60 to 0 dBFS with noise and jitter,
# each from the block figures model_tone prints at CORNER
MODEL_LOG ?= build/signoff/passo_sigma.sim.model_tone/spec/model_tone/$(CORNER)/command.log
$(MODEL_LOG):
	signoff sim $(CONFIG) model_tone --corner $(CORNER)
model-tone: $(MODEL_LOG)
	$(PYTHON) -m model.sweep tone $(MODEL_LOG) $(if $(QUIET),--quiet,--seeds $(SEEDS))
sweep: $(MODEL_LOG)
	$(PYTHON) -m model.sweep amplitude $(MODEL_LOG)

# both comparators' thresholds after every previous code in both modes, the quantizer alone,
# outside CI until its rows replace comp_k0's
quantizer:
	mkdir -p build/quantizer
	{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "quantizer"' 'deck = "benches/quantizer.sp"'; } > build/quantizer/quantizer.toml
	signoff sim build/quantizer/quantizer.toml quantizer --corner $(CORNER) --samples 0

# sinc3 decimator against its reference on the model's bitstream, under Icarus
decimator:
	mkdir -p build/decimator_tb
	SIGNOFF_DIR=$(CURDIR)/build/decimator_tb $(PYTHON) benches/decimator_tb.py

# decimator through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/decimator_flow.py

# short block benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py --jobs 3

# integrator1 drawn by batch Magic from the kit's generators; Magic exits 0 even when the
# script fails, so the GDS itself is the test. Its extraction is then reduced to the
# schematic's devices with all of Magic's wiring, which the models configuration simulates.
# A GDS that fails LVS is kept for the lvs check (and its planted fault) to judge, and the
# models configuration then fails for want of the reduced netlist.
layout:
	mkdir -p build/layout
	rm -f build/layout/integrator1.gds
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/integrator1.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@test -s build/layout/integrator1.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS came out" >&2; exit 1; }
	rm -f build/extracted/integrator1_reduced.spice
	@if signoff extract signoff/integrator1.toml integrator1; then $(PYTHON) layout/reduce.py; \
	else echo "layout: integrator1 does not extract, so there is no reduced netlist" >&2; fi

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
