# sasbiq daily commands, all through signoff

CONFIG := signoff/sasbiq.toml
CORNER ?= tt
IB1 ?= 80u
IB2 ?= 40u
AMP ?= 0.2
FREQ ?= 1e6
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# defined ahead of the rules that take it as a prerequisite, which make expands as it reads them
GDS := $(foreach cell,sasbiq_ddcc sasbiq_cccii sasbiq_core,build/layout/$(cell).gds)

# CORNER=ss or ff picks the locked cold or hot corner from TEMP
locked_corner = $(if $(filter ss ff,$(CORNER)),$(CORNER)_$(if $(TEMP),$(shell awk 'BEGIN { print ($(TEMP) < 27) ? "cold" : "hot" }'),hot),$(CORNER))

at = --at ib1=$(IB1) --at ib2=$(IB2) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
sim = signoff sim $(CONFIG) $(1) --corner $(locked_corner) --samples 0 $(at)

.PHONY: params model layout layout_plot ac thd thd_f0 tune qtune noise power stab bandwidth bandwidth_default settle offset cccii ddcc test signoff crossings mismatch_split \
	sweeps sweep_responses sweep_f0 sweep_q sweep_thd sweep_noise sweep_mismatch record_signoff datasheet

ac thd_f0 tune qtune noise power stab bandwidth bandwidth_default settle offset cccii ddcc: $(GDS)
	$(call sim,$@)

thd: $(GDS)
	$(call sim,thd) --at amp=$(AMP) --at freq=$(FREQ)

# the core and its blocks, as GDS in build/layout, one Magic session each
build/layout/%.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	LAYOUT_CELL=$* $(MAGIC) layout/sasbiq_core.tcl </dev/null

layout: $(GDS)

# the layout plot of the README, from the GDS that make layout wrote
layout_plot:
	$(PYTHON_EXE) layout/plot.py build/layout/sasbiq_core.gds doc/img/sasbiq_core.png

# the model's block parameters at every locked corner, into runs/params
params: $(GDS)
	$(PYTHON) runs/params.py -j 3

# f0, Q, noise and error budget from runs/params, with no transistor run
model:
	$(PYTHON) -m sasbiq.model --corner $(locked_corner) --ib1 $(IB1) --ib2 $(IB2)

test:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	signoff run $(CONFIG)
	signoff run signoff/sasbiq_core.toml

# once before the corners are closed, outside CI
crossings: $(GDS)
	$(PYTHON) runs/crossings.py -j 4

mismatch_split:
	$(PYTHON) runs/mismatch_split.py

# longer sweeps outside CI, each into its record in runs/, one signoff sim at a time at -j 3
sweep_responses sweep_f0 sweep_q sweep_thd sweep_noise sweep_mismatch: $(GDS)
	$(PYTHON) runs/sweeps.py $(patsubst sweep_%,%,$@) -j 3

sweeps: $(GDS)
	$(PYTHON) runs/sweeps.py all -j 3

# the figures of the last whole signoff run, from FROM, into runs/signoff_*.csv;
# CONFIGS=sasbiq or sasbiq_core records one configuration alone
FROM ?= build/signoff
record_signoff:
	$(PYTHON) runs/record_signoff.py --from $(FROM) $(CONFIGS)

# doc/datasheet.md and its plots from the records in runs/, with no simulation
datasheet:
	$(PYTHON) -m sasbiq.datasheet
