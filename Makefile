SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out signoff/work_% %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test check pending clean

all: rtl model

include mk/logic.mk
include mk/model.mk

# the converter at typical on the eight dc inputs
convert: rtl
	$(SIGNOFF) sim signoff/snocycle.toml convert --corner tt

test:
	$(TCLSH) tests/run.tcl

check: rtl model test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
