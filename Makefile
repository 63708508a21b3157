# polar_pa build and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pa_unit carrier_buf casc_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build full sweep model crossed agreement gate-edges drive-study test pytest signoff generated plots clean

all: full

include layout/layout.mk

build: $(NETLISTS) build/therm_dec.vvp generated layout extract wires build/carrier/carrier_lines.spice

# xschem needs its folder under HOME, and undo in memory when many start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; exit 1; }

build/therm_dec.vvp: rtl/therm_dec.sv
	@mkdir -p build
	iverilog -g2012 -s therm_dec_cosim -o $@ $<

# the carrier and pre-charge lines' capacitance for the carrier bench
build/carrier/carrier_lines.spice: build/extracted/pa_array.spice tools/carrier_lines.py
	$(PYTHON) tools/carrier_lines.py --extracted $< --out $@

# committed files written by tools, rebuilt and compared
generated:
	@mkdir -p build/generated
	$(PYTHON) tools/array_map.py --write-table build/generated/array_map.csv
	diff -u layout/array_map.csv build/generated/array_map.csv
	$(PYTHON) tools/array_map.py --netlist build/generated/pa_array.spice
	diff -u spice/pa_array.spice build/generated/pa_array.spice

full: build
	signoff sim signoff/polar_pa.toml full --corner tt

sweep: build
	signoff sim signoff/polar_pa.toml sweep --corner tt

model: build
	signoff sim signoff/polar_pa.toml model --corner tt

# reduced circuit at the crossed corners, and carrier_buf at sf and fs; a design check outside CI
crossed: build
	signoff sim benches/crossed.toml reduced --corner ss_cold,ff_low_hot,ff_high_cold,tt_passives_wcs,tt_passives_bcs,ss_passives_bcs,ff_passives_wcs,sf,fs
	signoff sim benches/crossed.toml carrier --corner sf
	signoff sim benches/crossed.toml carrier --corner fs

# reduced circuit at the locked corners, to set beside the whole circuit's full bench (outside CI)
agreement: build
	signoff sim benches/crossed.toml reduced --corner tt,slow,fast --out build/signoff/agreement

# switch-gate edges at low codes, slow corner at 85 C, and their plot (needs matplotlib)
gate-edges: build
	signoff sim benches/crossed.toml gate_edges --corner slow_hot
	$(PYTHON) tools/gate_edges.py build/signoff/crossed.sim.gate_edges/spec/gate_edges/slow_hot

# carrier drive options side by side, at the slow corner's hot end and at tt (outside CI)
drive-study: build
	signoff sim benches/crossed.toml drive --corner slow_hot,tt

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because pa_array's DRC and LVS leave most cores idle.
# signoff counts a bench that runs its own segments as one job, so with one job a core the sweep's
# slow and fast corners wait for the full bench's seven points. More jobs than cores start every
# long run at once.
SIGNOFF_JOBS ?= 12
signoff: build
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || failed=1; \
	done; echo "== open items (signoff/pending)"; cat signoff/pending; exit $$failed

test: build pytest signoff

# datasheet plots from the last signoff run
RUNS ?= build/signoff/polar_pa/spec
plots:
	$(PYTHON) tools/plots.py --full $(RUNS)/full/tt --sweep $(RUNS)/sweep/tt $(RUNS)/sweep/slow $(RUNS)/sweep/fast \
		--model $(RUNS)/model/tt $(RUNS)/model/slow $(RUNS)/model/fast

clean:
	rm -rf build
