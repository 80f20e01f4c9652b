# dubcp build and test targets
SIGNOFF ?= signoff
CONFIG := signoff/dubcp.toml
PYTHON ?= python3
SIM = build/signoff/dubcp.sim

.PHONY: test pytest signoff pending sim loop-full behav osc pump div plots clean

test: pytest
	@status=0; $(SIGNOFF) run $(CONFIG) -j 8 || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j 8

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# closed loop on transistors at typical, with its plot
sim:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt/loop.dat $(SIM).loop/spec/loop/tt/loop.env \
		doc/plots/lock_tt.png "schematic loop bench, tt"

loop-full: sim

behav:
	$(SIGNOFF) sim $(CONFIG) behav --corner tt

osc pump div:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

plots: sim
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(PYTHON) tools/plot_tuning.py $(SIM).osc/spec/osc/tt doc/plots/tuning_tt.png

clean:
	rm -rf build
