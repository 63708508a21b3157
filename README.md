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
decoder's RTL runs in Icarus inside ngspice. Supplies are fed through 1 nH and 0.1 ohm. The full
bench runs reset, code 0, 62, 63, 32, 0, 63 and 0, and the sweep runs codes 0 to 63 through the
decoder in three segments. The model bench takes its corner table from the reduced circuit, its
mismatch from one cell at 40 seeds and its agreement and skew from eight codes on the whole circuit.
Corners are tt (1.20 V, 27 C), slow (ss, 1.14 V, -20 C, passives wcs) and fast (ff, 1.26 V, 85 C,
passives bcs), and the full bench also runs each corner at -20 C and 85 C. A figure marked open is
on the pending list. The datasheet gives every figure with its minimum, typical and maximum.

| figure | limit | tt | slow | fast | source, bench |
|---|---|---|---|---|---|
| full-code output (dBm), -20 C / 85 C | 13, and 14 at tt | 14.92 / 14.02 (14.55 at 27 C) | 13.66 / 12.56 (open) | 15.56 / 14.75 | extracted, full |
| drain efficiency at code 63 (%), -20 C / 85 C | 30 | 41.4 / 32.4 | 37.3 / 28.4 (open) | 40.4 / 32.5 | extracted, full |
| total DC power at code 63 (mW), own temperature | 200 at tt | 194.5 | 149.9 | 232.6 | extracted, full |
| cascode drain-source peak (V), -20 C / 85 C | 3.6 | 2.66 / 2.42 | 2.43 / 2.14 | 2.96 / 2.67 | extracted, full |
| switch terminal peak (V), -20 C / 85 C | 1.32 | 1.265 / 1.224 | 1.174 / 1.158 | 1.278 / 1.270 | extracted, full |
| any thin-oxide device (V), -20 C / 85 C | 1.32, project row | 1.318 / 1.301 | 1.270 / 1.225 | 1.347 / 1.344 (open) | extracted, full |
| phase step code 63 to 32 (deg), -20 C / 85 C | 8, project row | 1.89 / 2.93 | 2.83 / 2.03 | 2.25 / 2.31 | extracted, full |
| rising code steps, 0 to 63 | 63 | 63 | 63 | 63 | extracted, sweep |
| AM-PM, codes 32 to 63 (deg) | 8 | 1.43 | 2.36 | 0.88 | extracted, sweep |
| drain efficiency at the code nearest 6 dB back-off (%) | 18 | 21.0 (code 13) | 20.3 (code 18) | 19.5 (code 13) | extracted, sweep |
| 20 MHz 64-QAM EVM, 8 dB back-off (dB) | -28 | -40.1 | -40.7 | -40.1 | model, model |
| model against the extracted array, eight codes (dB) | 0.5 | 0.50 | 0.77 (open) | 0.73 (open) | model and extracted, model |
| unit-cell amplitude sigma, 40 seeds (%) | 1, project row | 0.92 | 3.93 (open) | 0.84 | schematic cells, model |
| carrier p/n skew, worst of 20 samples (ps) | 3, project row | 4.15 (open) | 5.96 (open) | 3.09 (open) | schematic, carrier |
| carrier duty, 20 samples (%) | 48 to 52, project row | 46.8 to 52.8 (open) | 31.8 to 65.5 (open) | 47.7 to 51.4 | schematic, carrier |
| vdd_pa lift with vdd first (mV) | 20, project row | | | 6.5 | extracted, powerup |
| array alone at code 63 (dBm) | 10, project row | 14.77 | 14.09 | 14.84 | extracted, array |
| decoder testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, logic |
| decoder routing violations, worst slack at slow / fast (ns) | 0, 0 | 0, 0.467 / 0.192 | | | routed, flow |

The figures come from `.ci/run` on a clean clone of commit 4a986f5 on this machine, with an empty
HOME. It passed in 3579 s (60 minutes, 21 s under the hour) on 8 cores: pa_array's configuration
ended in SIGNOFF PASS (DRC, LVS, extraction, its output row and both planted faults), and
polar_pa's in SIGNOFF OPEN, with every failing row on the pending list and its decoder fault
caught. The run on 46cd7b7, with the same simulations before a refactor of the delay measurements,
gave the same figures in 3275 s, so the same work took 5 minutes longer from one run to the next
and CI has no margin left under the hour. That is on the pending list. The run on 1c9208a also gave
the same figures and caught the schematic cascode fault (model_agreement_typ 8.09 dB against
0.5 dB at tt), but took 4057 s, because signoff runs that fault's rerun of the model bench after
every other check. That fault now runs only with `signoff run --release`, and it stands in the
pending list with this result. The commits after 4a986f5 change only documents.

CPU time of each bench in the run on 4a986f5, from the benches' own accounting (sweep, model,
flow, logic) and from the simulator processes for the others: the sweep 78, 69 and 80 minutes at
tt, slow and fast (three segments each), the model bench 22, 22 and 26 (about 11 for the eight
codes on the whole circuit, 5 for the table and 6 for the mismatch seeds), each full-bench point 11
to 13 minutes (seven points), the power-up run about 10, the array's own bench about 2 a corner,
the flow about 3, and the logic bench 2 seconds. The carrier bench's 60 samples take a few seconds
each. In pa_array's configuration DRC took 195 s, LVS 102 s and extraction 78 s of wall time. The
two configurations run side by side with 12 job slots.

## Ports

| port | direction | description |
|---|---|---|
| vdd_pa | supply | drain supply at the transformer centre tap, 1.14 to 1.26 V |
| vdd | supply | decoder, carrier chain, gates, drivers, bias and pre-charge rail, same range |
| vss | ground | core ground: decoder, carrier chain, cells, bias and decoupling |
| vss_rf | ground | return of the transformer's secondary and its tuning MIM, with bonds of its own |
| lo_p, lo_n | input | phase-modulated carrier, 2.44 GHz, CMOS levels |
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
and in the datasheet, each with its best figure and the attempts recorded in the design notes.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pa_unit, carrier_buf, casc_bias |
| spice/ | pa_array (written from the bit-to-position table), its wire resistances (written from the drawing), pa_xfmr and pa_network (pa_xfmr as tuned on the drawn array), the vdd decoupling, therm_dec's co-simulation view, polar_pa |
| rtl/ | therm_dec in SystemVerilog |
| layout/ | the array's Magic script, its make rules and the bit-to-position table |
| benches/ | the full deck and its measurement, the sweep, the model bench, the array's own bench, the carrier, power-up and back-off benches, the drive options, the decoder's testbenches and flow script, the reduced circuit and the crossed corners |
| flow/ | the decoder's configuration, constraints and Tcl for the stock OpenROAD flow |
| polar_pa/ | measurement code, the output model and its block simulations, the EVM model, the reduced circuit and the mismatch run |
| tests/ | pytest tests of the measurements; tests/cases holds inputs that the project writes, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| tools/ | the array table and netlist writer, the merged extraction, the wire-resistance writer, the carrier lines' capacitance from the extraction, the plot scripts |
| doc/ | datasheet, design review, design notes, plots, and the transformer calculation |
