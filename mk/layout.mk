MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ota cmfb switched_caps bias

.PHONY: draw layout

draw:
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/loop.tcl </dev/null

# signoff's extraction of the drawn cells, and the merged netlists that the benches simulate
layout: draw
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/loop.toml $(DRAWN)
	for cell in $(DRAWN); do $(TCLSH) layout/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# the picture in doc/, from the cells above
.PHONY: layout-png
layout-png: layout
	klayout -zz -r layout/png.py
