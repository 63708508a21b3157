# polar_pa

polar_pa is the transmit power amplifier of a 2.4 GHz WLAN radio on IHP SG13G2. It is a 6-bit polar
RF-DAC at 2.44 GHz: a registered decoder turns the amplitude code into 63 thermometer enables, each
enable gates one differential current-mode inverse Class-D cell driven by the phase-modulated
carrier, and the cells' drains are summed in a centre-tapped 1.8:1 transformer into 50 ohm. Each
cell side is an sg13_lv_nmos switch under an sg13_hv_nmos cascode whose gate sits on the supply. A
small PMOS lifts each cascode's source toward a rail while its drain is high, timed by its own
carrier line, so the cascode carries less of the drain peak. A disabled cell hangs a small MIM on
its carrier line, which cancels the phase lead of the drains at low codes.

```
 code[5:0] ──►┌──────────┐ en[63:1] ┌────────────────────────────┐  dp ┌────────────┐
 clk, rst_n ─►│ therm_dec│─────────►│ pa_array: 63 x pa_unit     │────►│  pa_xfmr   │
              └──────────┘  (kit    │  NAND(en, lo) ► driver ►   │  dn │ 1.8:1, k .8│──► rf_out
 lo_p, lo_n ─►┌───────────┐ buffers)│  lv switch + hv cascode    │────►│ Q 12, MIM  │    (50 ohm)
              │carrier_buf│────────►│  pre-charge PMOS, carrier  │     │ centre tap │
              └───────────┘ lop,lon │  load in disabled cells    │     └─────▲──────┘
                   ▲        prp,prn └──────────▲──────▲────────┘           vdd_pa
                   │ ready    ┌─────────┐ vcas │ vpre │
                   └──────────│casc_bias│──────┴──────┘
                     vdd ────►│ detector│◄──── vdd_pa
                              └─────────┘
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan, with the run that
covers each finding, is [doc/design_review.rst](doc/design_review.rst), and the failures met on the
way, with every attempt at a missed row, are in [doc/design_notes.md](doc/design_notes.md).

## Results

The array in every figure below is the drawn one: the merged extraction of layout/pa_array.tcl,
with the series resistance of its buses and trees from the drawing. carrier_buf, casc_bias, the
decoder's enable buffers, the transformer and the decoupling are schematics and SPICE. The
decoder's RTL runs in Icarus inside ngspice. Supplies are fed through 1 nH and 0.1 ohm, and vss and
vss_rf each return through 0.3 nH of bonds. The full bench runs reset, code 0, 62, 63, 32, 0, 63
and 0, holds code 63 for seven clocks and reads its full-code figures over the last, once the
supplies have settled. The power bench holds both supply pins at 1.20 V and reads code 63 at tt
19 ns after the step. The sweep runs codes 0 to 63 through the decoder in three segments. The model bench
takes its corner table from the reduced circuit, its mismatch from one cell at 40 seeds and its
agreement and skew from eight codes on the whole circuit. Corners are tt (1.20 V, 27 C), slow (ss,
1.14 V, -20 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs), and the full bench also runs
each corner at -20 C and 85 C. A figure marked open is on the pending list. The datasheet gives
every figure with its minimum, typical and maximum.

| figure | limit | tt | slow | fast | source, bench |
|---|---|---|---|---|---|
| full-code output (dBm), -20 C / 85 C | 13, and 14 at tt | 15.10 / 14.12 (14.68 at 27 C) | 14.10 / 12.73 (open) | 15.58 / 14.72 | extracted, full |
| drain efficiency at code 63 (%), -20 C / 85 C | 30 | 39.6 / 31.1 | 36.4 / 27.4 (open) | 37.4 / 30.4 | extracted, full |
| efficiency from every supply at code 63 (%), own temperature | | 15.1 | 16.7 | 12.8 | extracted, full |
| total DC power at code 63 (mW), own temperature | 200 at tt | 194.3 | 154.1 | 230.8 | extracted, full |
| total DC power at code 63 with both pins at 1.20 V (mW), and efficiency from every supply (%) | 200, project row | 197.6, 15.9 | | | extracted, power |
| cascode drain-source peak (V), -20 C / 85 C | 3.6 | 2.91 / 2.53 | 2.53 / 2.14 | 3.29 / 2.85 | extracted, full |
| switch terminal peak (V), -20 C / 85 C | 1.32 | 1.242 / 1.226 | 1.208 / 1.171 | 1.294 / 1.280 | extracted, full |
| any thin-oxide device or carrier input (V), -20 C / 85 C | 1.32, project row | 1.325 / 1.311 (open) | 1.279 / 1.256 | 1.376 / 1.361 (open) | extracted, full |
| phase step code 63 to 32 (deg), -20 C / 85 C | 8, project row | 0.48 / 2.43 | 1.40 / 1.45 | 0.61 / 1.50 | extracted, full |
| switch overlap at code 63 (% of the period), own temperature | | 16.6 | 19.4 | 17.2 | extracted, full |
| rising code steps, 0 to 63 | 63 | 63 | 63 | 63 | extracted, sweep |
| AM-PM, codes 32 to 63 (deg) | 8 | 3.38 | 3.63 | 1.84 | extracted, sweep |
| drain efficiency at the code nearest 6 dB back-off (%) | 18 | 22.5 (code 14) | 20.6 (code 20) | 19.2 (code 13) | extracted, sweep |
| the same at ss, 1.14 V and 85 C (%) | 18, project row | | 14.9 (code 22, open) | | extracted, backoff |
| 20 MHz 64-QAM EVM, 8 dB back-off (dB) | -28 | -40.2 | -40.7 | -39.6 | model, model |
| model against the extracted array, eight codes (dB) | 0.5 | 0.68 (open) | 1.41 (open) | 0.66 (open) | model and extracted, model |
| unit-cell amplitude sigma, 40 seeds (%) | 1, project row | 0.98 | 1.22 (open) | 0.78 | schematic cells, model |
| switch-gate p/n skew, worst of 20 samples (ps) | 3, project row | 5.78 (open) | 10.50, 4 samples unmeasured (open) | 5.10 (open) | schematic cells on the extracted lines, carrier |
| switch-gate duty, 20 samples (%) | 48 to 52, project row | 54.9 to 59.6 (open) | 32.0 to 81.7 (open) | 53.0 to 56.3 (open) | schematic cells on the extracted lines, carrier |
| vdd_pa lift with vdd first (mV), -20 C / 85 C | 20, project row | | | 8.0 / 8.1 | reduced circuit of schematic cells, 100 ns ramps, powerup |
| array alone at code 63 (dBm) | 10, project row | 14.82 | 14.41 | 14.78 | extracted, array |
| decoder testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, logic |
| decoder routing violations, worst slack at slow / fast (ns) | 0, 0 | 0, 0.467 / 0.192 | | | routed, flow |

The figures come from `.ci/run` on a clean clone of commit 0468ea2 on this machine, with an empty
HOME. It passed in 3905 s (65 minutes) on 8 cores: pa_array's configuration ended in SIGNOFF PASS
(DRC, LVS, extraction, its output row and both planted faults), and polar_pa's in SIGNOFF OPEN,
with every failing row on the pending list and its decoder fault caught. The run is over the hour
that CI aims at, and that is on the pending list. The commits after 0468ea2 change documents and
plots, and fold the full and power benches' settle checks into one function (their post scripts,
rerun on that CI run's raw files, print the same figures).

CPU time of each bench: the sweep 72, 66 and 75 minutes at tt, slow and fast (three segments each),
the model bench 26, 26 and 22, and the back-off bench 8, from the benches' own accounting in that
run. Each full-bench point costs 18 to 20 minutes (seven points) and the power bench about 8, from
`signoff sim` runs of the same circuit and benches with at most six simulations on the 8 cores,
because CI's load stretched them to 46 to 53 and 20 minutes of wall time. The power-up bench takes about 2 a point (two points), the
carrier bench about half a minute a sample (60 samples), the array's own bench about 3 a corner, the
flow about 3, and the logic bench 2 seconds. In pa_array's configuration DRC took 218 s, LVS 126 s
and extraction 122 s of wall time. The two configurations run side by side with 12 job slots.

## Ports

| port | direction | description |
|---|---|---|
| vdd_pa | supply | drain supply at the transformer centre tap, 1.14 to 1.26 V |
| vdd | supply | decoder, carrier chain, gates, drivers, bias and pre-charge rail, same range |
| vss | ground | core ground: decoder, carrier chain, cells, bias and decoupling |
| vss_rf | ground | return of the transformer's secondary and its tuning MIM, with bonds of its own |
| lo_p, lo_n | input | phase-modulated carrier, 2.44 GHz, CMOS levels, and must run while any cell is enabled |
| clk | input | 305 MHz amplitude clock, a fixed phase of the carrier divided by 8 |
| rst_n | input | decoder reset, active low, all cells off |
| code[5:0] | input | amplitude code, sampled on the rising edge of clk; the enables change on the next rising edge |
| rf_out | output | single-ended output into 50 ohm |

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its XSPICE Icarus bridge,
Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts
under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the
sign-off command that judges every row of the specification and the drawn array's DRC, LVS and
extraction. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. While rows stand on
the pending list it ends in `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws and extracts the array, compiles the decoder and runs the full bench at tt |
| `make layout`, `make extract` | the array's layout from layout/pa_array.tcl, and its merged extraction |
| `make sweep` | runs the code sweep at tt |
| `signoff sim signoff/polar_pa.toml power --corner tt` | settled total DC power at code 63 with both supply pins held at 1.20 V |
| `make model` | runs the model bench at tt: block parameters, the corner table, 40 mismatch seeds, eight codes on the whole circuit and the EVM |
| `signoff sim signoff/polar_pa.toml logic` | runs the decoder's self-checking testbench and reset test in Icarus |
| `signoff sim signoff/polar_pa.toml flow` | takes the decoder through the stock OpenROAD flow and times it at slow and fast |
| `make crossed` | runs the reduced circuit and the carrier buffer at the crossed corners (outside CI) |
| `make agreement` | runs the reduced circuit at the locked corners, to set beside the full bench (outside CI) |
| `make gate-edges` | switch-gate edges at low codes at the slow corner and 85 C, and their plot |
| `make drive-study` | the carrier drive options side by side at the slow corner's hot end and at tt (outside CI) |
| `make test` | builds everything from source, runs the pytest tests and `signoff run` on each configuration in signoff/, then prints the pending list |
| `make plots` | redraws the datasheet plots from the runs in build/signoff (needs matplotlib) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Open items

[signoff/pending](signoff/pending) lists every row that is not met yet, with its figure and reason.
Every row, cell and planted fault of the specification is built. What stays open is listed there
and in the datasheet, each with its best figure and the attempts recorded in the design notes,
together with the parts of the plan not yet built (row buffers, a clamp in place of the pre-charge
bleed, the cell's NAND and driver against the switch, full-cell dummies, a fixed floorplan for the
layout script, and the model's revision). One test case, a carrier buffer longer than a period,
is a listed miss (an expected failure in tests/test_benches.py): the carrier delay is timed within
one period in the code-63 window.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pa_unit, carrier_buf, casc_bias |
| spice/ | pa_array (written from the bit-to-position table), its wire resistances (written from the drawing), pa_xfmr and pa_network (pa_xfmr as tuned on the drawn array), the vdd decoupling, therm_dec's co-simulation view, polar_pa |
| rtl/ | therm_dec in SystemVerilog |
| layout/ | the array's Magic script, its make rules and the bit-to-position table |
| benches/ | the full deck and its measurement, the settled power deck, the sweep, the model bench, the array's own bench, the carrier, power-up and back-off benches, the drive options, the decoder's testbenches and flow script, the reduced circuit and the crossed corners |
| flow/ | the decoder's configuration, constraints and Tcl for the stock OpenROAD flow |
| polar_pa/ | measurement code, the output model and its block simulations, the EVM model, the reduced circuit and the mismatch run |
| tests/ | pytest tests of the measurements; tests/cases holds inputs that the project writes, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| tools/ | the array table and netlist writer, the merged extraction, the wire-resistance writer, the carrier lines' capacitance from the extraction, the plot scripts |
| doc/ | datasheet, design review, design notes, plots, and the transformer calculation |
