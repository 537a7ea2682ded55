# sasbiq daily commands, all through signoff

CONFIG := signoff/sasbiq.toml
CORNER ?= tt
IB1 ?= 80u
IB2 ?= 40u
AMP ?= 0.2
FREQ ?= 1e6
PYTHON ?= python3

# CORNER=ss or ff picks the locked cold or hot corner from TEMP
locked_corner = $(if $(filter ss ff,$(CORNER)),$(CORNER)_$(if $(TEMP),$(shell awk 'BEGIN { print ($(TEMP) < 27) ? "cold" : "hot" }'),hot),$(CORNER))

at = --at ib1=$(IB1) --at ib2=$(IB2) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
sim = signoff sim $(CONFIG) $(1) --corner $(locked_corner) --samples 0 $(at)

.PHONY: ac thd tune qtune noise power stab bandwidth bandwidth_default settle offset cccii ddcc test signoff crossings mismatch_split

ac tune qtune noise power stab bandwidth bandwidth_default settle offset cccii ddcc:
	$(call sim,$@)

thd:
	$(call sim,thd) --at amp=$(AMP) --at freq=$(FREQ)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# once before the corners are closed, outside CI
crossings:
	$(PYTHON) runs/crossings.py -j 4

mismatch_split:
	$(PYTHON) runs/mismatch_split.py
