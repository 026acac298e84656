CONFIG ?= signoff/passo_sigma.toml
BENCH ?= modulator_dc
CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all dc sim loop test pytest signoff clean

all: test

# main job: the whole modulator converting the three DC inputs at tt
dc:
	signoff sim $(CONFIG) modulator_dc --corner tt --samples 0

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop:
	$(PYTHON) -m model.loop --top 20 > doc/loop_search.md

test: pytest signoff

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
