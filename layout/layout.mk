# pa_array drawn: Magic layout, merged extraction, and the wire resistances taken from the drawing.
# Works included from the Makefile or alone with make -f layout/layout.mk.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/pa_array.gds build/layout/pa_unit_drawn.spice

.PHONY: layout extract wires layout-png

layout: $(LAYOUT)

# Generated device cells carry a parameter hash in their names, so stale ones are removed first
build/layout/pa_array.gds: layout/pa_array.tcl layout/array_map.csv
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds build/layout/pa_array_geometry.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_array.tcl > build/layout/magic.log 2>&1 </dev/null
	@test -s build/layout/pa_array.mag -a -s build/layout/pa_array_geometry.txt -a -s $@ \
		|| { echo "magic drew no array (see build/layout/magic.log)"; exit 1; }

build/layout/pa_array_geometry.txt: build/layout/pa_array.gds

# The unit cell's schematic for LVS, without the wire estimates that the drawing replaces
build/layout/pa_unit_drawn.spice: xschem/pa_unit.sch
	@mkdir -p build/layout
	$(MAKE) -f Makefile build/netlist/pa_unit.spice
	grep -vi '[[:space:]]cparasitic[[:space:]]' build/netlist/pa_unit.spice > $@

extract: build/extracted/pa_array.spice

build/extracted/pa_array.spice: build/layout/pa_array.gds tools/pa_extract.py spice/pa_array.spice
	$(PYTHON) tools/pa_extract.py --layout build/layout --schematic spice/pa_array.spice --out $@

# committed wire file, rebuilt from the drawing and compared
wires: build/layout/pa_array_geometry.txt
	$(PYTHON) tools/pa_wires.py --geometry $< --out build/layout/pa_array_wires.spice
	diff -u spice/pa_array_wires.spice build/layout/pa_array_wires.spice

layout-png: build/layout/pa_array.gds
	$(PYTHON) tools/layout_png.py $< doc/pa_array.png
