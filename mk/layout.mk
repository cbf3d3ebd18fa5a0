MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout:
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/loop.tcl </dev/null

# the picture in doc/, from the cells above
.PHONY: layout-png
layout-png: layout
	klayout -zz -r layout/png.py
