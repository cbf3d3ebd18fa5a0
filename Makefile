SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out signoff/work_% %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test check pending clean solver-check

all: rtl model

include mk/logic.mk
include mk/model.mk
include mk/layout.mk

# the converter at typical on the eight dc inputs
convert: rtl
	$(SIGNOFF) sim signoff/snocycle.toml convert --corner tt

# a faster solver setting for convert, against the configuration's own (SOLVER=klu by default)
SOLVER ?= klu
solver-check: rtl model
	$(TCLSH) scripts/solver_check.tcl $(SOLVER)

test:
	$(TCLSH) tests/run.tcl

check: rtl model test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
