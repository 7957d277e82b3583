# Layout: the drawn discriminator core and its picture
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: build/layout/piaz_disc.gds

# Magic writes the GDS straight from the script; nothing else is saved
build/layout/piaz_disc.gds: layout/piaz_disc.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $< > build/layout/piaz_disc.log 2>&1 || { tail -20 build/layout/piaz_disc.log; exit 1; }
	@grep -E '^(core size|no trunk)' build/layout/piaz_disc.log || true
	@test -s $@

# The committed picture of the layout
layout-png: build/layout/piaz_disc.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/piaz_disc_layout.png
