SIGNOFF ?= signoff
TCLSH ?= tclsh
# every configuration in signoff/; those that run outside CI (crossings, the solver check's
# reference) live in studies/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test check pending clean solver-check crossings pause plots characteristics corners residue-check rail-input

all: rtl model

include mk/logic.mk
include mk/model.mk
include mk/layout.mk
include mk/flow.mk

# the converter at typical on the eight dc inputs
convert: rtl model layout
	$(SIGNOFF) sim signoff/snocycle.toml convert --corner tt

# the solver settings of the whole-converter benches against plain Magic extraction at the
# configuration's own settings; the default is the setting that the decks use
SOLVER ?= xtrtol=7 klu
solver-check: rtl model layout
	$(TCLSH) scripts/solver_check.tcl $(SOLVER)

# the shortest bench of each block at the crossings of the specification's ranges, one
# conversion at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V, the inputs at 1.1 of full scale
# at tt, and the rail bench's 3.3 V conversion and divider currents at every crossing; outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ff_wcs,ss_bcs
crossings: rtl model layout
	$(SIGNOFF) sim studies/crossings.toml ota loop comparator phase --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
	SNOCYCLE_CASES=tests/cases/crossing_inputs.txt $(SIGNOFF) sim studies/crossings.toml convert --corner ss_cold_high --samples 0 --out build/signoff/crossing_convert
	SNOCYCLE_CASES=tests/cases/overrange_inputs.txt $(SIGNOFF) sim studies/crossings.toml convert --corner tt --samples 0 --out build/signoff/crossing_overrange
	$(SIGNOFF) sim studies/crossings.toml rail --corner $(CROSSINGS) --samples 0 --out build/signoff/crossing_rail

# convert at tt with the model's transfer runs driven through the phase generator and the request
# drivers (SNOCYCLE_TRANSFER=phase), where its fractional codes meet the transistors' closest;
# outside CI, since it doubles the cost of a model run
residue-check: rtl model layout
	SNOCYCLE_TRANSFER=phase $(SIGNOFF) sim signoff/snocycle.toml convert --corner tt --samples 0 --out build/signoff/residue_check

# one conversion after en has been low for 100 us, at the hot slow corner where junctions leak
# most from the charge-held nodes; outside CI, about 90 minutes of one core
pause: rtl model layout
	$(SIGNOFF) sim studies/crossings.toml pause --corner ss_hot --samples 0 --out build/signoff/pause

# the rail monitor's input leaf on its own bench at the four corners; outside CI until the range is
# part of the converter
rail-input:
	$(SIGNOFF) sim studies/rail_input.toml rail_input --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/signoff/rail_input

# the datasheet's plots in doc/, generated files (gnuplot)
plots: rtl model layout-png
	$(TCLSH) scripts/plots.tcl

# the datasheet's table of characteristics from a whole run's figures
RUN_VALUES ?= build/signoff/snocycle/spec/values.csv
RUN_NAME ?= the whole run of signoff/snocycle.toml
characteristics:
	$(TCLSH) scripts/characteristics.tcl $(RUN_VALUES) "$(RUN_NAME)"

# the datasheet's figures at each corner from the bench logs of the same run
RUN_DIR ?= build/signoff/snocycle
corners:
	$(TCLSH) scripts/corner_table.tcl $(RUN_DIR) "$(RUN_NAME)"

test:
	$(TCLSH) tests/run.tcl

check: rtl model layout test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
