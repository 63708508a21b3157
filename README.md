# polar_pa

polar_pa is the transmit power amplifier of a 2.4 GHz WLAN radio on IHP SG13G2. It is a 6-bit polar
RF-DAC at 2.44 GHz: a registered decoder turns the amplitude code into 63 thermometer enables, each
enable gates one differential current-mode inverse Class-D cell driven by the phase-modulated
carrier, and the cells' drains are summed in a centre-tapped 1.8:1 transformer into 50 ohm. Each
cell is an sg13_lv_nmos switch under an sg13_hv_nmos cascode whose gate sits on the supply.

```
 code[5:0] ──►┌──────────┐ en[63:1] ┌────────────────────────────┐  dp ┌────────────┐
 clk, rst_n ─►│ therm_dec│─────────►│ pa_array: 63 x pa_unit     │────►│  pa_xfmr   │
              └──────────┘  (kit    │  NAND(en, lo) ► driver ►   │  dn │ 1.8:1, k .8│──► rf_out
 lo_p, lo_n ─►┌───────────┐ buffers)│  lv switch + hv cascode    │────►│ Q 12, MIM  │    (50 ohm)
              │carrier_buf│────────►│  (gate = vcas)             │     │ centre tap │
              └───────────┘ lop,lon └─────────────▲──────────────┘     └─────▲──────┘
                              ┌─────────┐  vcas   │                        vdd_pa
                     vdd ────►│casc_bias│─────────┘
                              └─────────┘
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan, with the run that
covers each finding, is [doc/design_review.rst](doc/design_review.rst), and the failures met on the
way are in [doc/design_notes.md](doc/design_notes.md).

## Results

Every figure below is from the schematic (transistor level, with junction areas and estimated
wire loads), because the array is not drawn yet. The decoder's RTL runs in Icarus inside ngspice
and reaches the cells through the kit's sg13g2_buf_1. Supplies are fed through 1 nH and 0.1 ohm.
The full bench runs reset, code 0, 62, 63, 32 and 0; the sweep bench runs codes 0 to 63 through the
decoder in eight segments. Corners are tt (1.20 V, 27 C), slow (ss, 1.14 V, -20 C, passives wcs)
and fast (ff, 1.26 V, 85 C, passives bcs), and the full bench also runs each corner at -20 C and
85 C. A figure marked open is on the pending list.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| full-code output (dBm), own temperature | 14 at tt | 14.50 | 13.46 | 14.65 | full |
| full-code output (dBm), -20 C / 85 C | 13 | 14.83 / 13.99 | 13.46 / 12.47 (open) | 15.43 / 14.65 | full |
| drain efficiency at code 63 (%), -20 C / 85 C | 30 | 43.2 / 35.4 | 42.1 / 33.7 | 39.4 / 33.4 | full |
| total DC power at code 63 (mW), own temperature | 200 at tt | 101.7 | 77.5 | 123.5 | full |
| cascode drain-source peak (V), -20 C / 85 C | 3.6 | 2.99 / 2.67 | 2.26 / 2.02 | 3.62 (open) / 3.16 | full |
| switch terminal peak (V), -20 C / 85 C | 1.32 | 1.235 / 1.225 | 1.172 / 1.154 | 1.296 / 1.287 | full |
| rising code steps, 0 to 63 | 63 | 63 | 63 | 63 | sweep |
| AM-PM, codes 32 to 63 (deg) | 8 | 8.43 (open) | 12.97 (open) | 6.73 | sweep |
| code nearest 6 dB back-off | | 13 | 17 | 12 | sweep |
| drain efficiency at that code (%) | 18 | 24.2 | 24.3 | 20.3 | sweep |
| phase step code 63 to 32 (deg), -20 C / 85 C | 8, project row | 7.65 / 9.61 (open) | 12.64 / 12.75 (open) | 5.01 / 6.47 | full |
| envelope delay from the loading clk edge (ps), -20 C / 85 C | | 655 / 673 | 938 / 954 | 566 / 587 | full |
| carrier delay, lo_p to rf_out (ps), -20 C / 85 C | | 369 / 385 | 474 / 492 | 288 / 306 | full |
| 20 MHz 64-QAM EVM (dB) | -28 | not built | not built | not built | model |

Every figure comes from one run of `.ci/run` on a clean clone of this circuit on this machine,
whose `signoff run signoff/polar_pa.toml` ended in SIGNOFF OPEN. The slow corner's own temperature
is -20 C and the fast corner's 85 C, so their own-temperature figures repeat one of the two
temperature columns. Each figure is from the schematic.

That CI run took 2294 s (38 minutes) of wall time on 8 cores. One point of the full bench costs
about 7 CPU minutes (26 ns of transient at about 13 s per ns), and signoff runs seven points. The
sweep cost 86, 77 and 83 CPU minutes at tt, slow and fast, in eight segments of 39 ns run side by
side.

## Ports

| port | direction | description |
|---|---|---|
| vdd_pa | supply | drain supply at the transformer centre tap, 1.14 to 1.26 V |
| vdd | supply | decoder, carrier chain, gates, drivers and cascode bias, same range |
| vss | ground | one ground for the core and the secondary |
| lo_p, lo_n | input | phase-modulated carrier, 2.44 GHz, CMOS levels |
| clk | input | 305 MHz amplitude clock, a fixed phase of the carrier divided by 8 |
| rst_n | input | decoder reset, active low, all cells off |
| code[5:0] | input | amplitude code, sampled on the rising edge of clk; the enables change on the next rising edge |
| rf_out | output | single-ended output into 50 ohm |

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its XSPICE Icarus bridge,
Icarus Verilog, xschem, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that
judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff` is a
sign-off. While rows stand on the pending list it ends in `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles the decoder and runs the full bench at tt |
| `make sweep` | runs the code sweep at tt |
| `make test` | builds everything from source, runs the pytest tests and `signoff run` on each configuration in signoff/, then prints the pending list |
| `make plots` | redraws the datasheet plots from the runs in build/signoff (needs matplotlib) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Open items

[signoff/pending](signoff/pending) lists every row that is not met yet, with its figure and reason,
and every part of the specification not built yet: the drawn array with its DRC, LVS and extraction,
the EVM model, the decoder's self-checking bench and its OpenROAD flow, and the four planted faults.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pa_unit, carrier_buf, casc_bias |
| spice/ | pa_array (written from the bit-to-position table), pa_xfmr, therm_dec's co-simulation view, polar_pa |
| rtl/ | therm_dec in SystemVerilog |
| layout/ | the bit-to-position table of the array |
| benches/ | the full deck, its measurement, and the sweep command |
| polar_pa/ | measurement code shared by the benches |
| tests/ | pytest tests of the measurements; tests/cases holds inputs that the project writes |
| signoff/ | the configuration, the locked limits and the pending list |
| tools/ | the array table and netlist writer, and the plot script |
| doc/ | datasheet, design review, design notes, plots, and the transformer calculation |
