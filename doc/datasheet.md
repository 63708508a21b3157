# polar_pa datasheet

polar_pa is a 6-bit polar RF-DAC that works as the transmit power amplifier of a 2.4 GHz WLAN radio
on IHP SG13G2. The phase-modulated carrier arrives at lo_p and lo_n, and a 6-bit amplitude code
selects how many of 63 identical current-mode inverse Class-D cells follow it. The cells' drains are
summed in a centre-tapped 1.8:1 transformer that drives 50 ohm. Every figure in this sheet names the
run that made it. All of them come from the schematic, because the array is not drawn yet.

## Operation

A registered decoder turns the code into 63 thermometer enables. Each enable gates one cell through
a NAND on each side, so an enabled cell switches its two sg13_lv_nmos switches in antiphase with the
carrier, and a disabled cell holds both off. An sg13_hv_nmos cascode above each switch, with its
gate on vcas (vdd, filtered), keeps the switch below 1.32 V while the drain swings to about 3 V.
With N cells enabled, the differential drain amplitude follows

    V_p(N) = pi VDD N / (N + k0),    k0 = pi^2 R_u / (2 R_p)

where R_u is one cell side's on-resistance (switch and cascode) and R_p the differential load that
the transformer presents. At tt we measured R_u = 131 ohm in a DC run of one cell side at 0.1 V (a scratch
deck, not kept), 159 ohm at ss, 1.14 V, -20 C and 204 ohm at ss, 1.14 V, 85 C.

The output network is tuned on the secondary. A 4.5 pF MIM sits across the secondary, and the
primary is tuned by the array's own drain capacitance. The two half-windings of the primary are
weakly coupled (0.12), which sets the even-mode inductance that shapes the drains near 2f0.

## Ports

| port | direction | description |
|---|---|---|
| vdd_pa | supply | drain supply at the transformer centre tap, 1.14 to 1.26 V |
| vdd | supply | decoder, carrier chain, gates, drivers and cascode bias, same range |
| vss | ground | one ground for the core and the secondary |
| lo_p, lo_n | input | phase-modulated carrier, 2.44 GHz, CMOS levels |
| clk | input | 305 MHz amplitude clock, a fixed phase of the carrier divided by 8 |
| rst_n | input | decoder reset, active low and asynchronous, all cells off |
| code[5:0] | input | amplitude code, sampled on the rising edge of clk |
| rf_out | output | single-ended output into 50 ohm |

## Timing of amplitude against phase

The code is sampled on a rising clk edge, and the enables change on the next rising edge, one
clock (3.28 ns) later plus the flop's clock-to-Q and the enable buffer. The full bench measures the
two paths from the pins. The envelope delay runs from the clk edge that loads the enables to half
of the new amplitude at rf_out, and the carrier delay from a lo_p edge to rf_out at code 63.

| corner, temperature | envelope delay (ps) | carrier delay (ps) | phase change after the sampling edge (ns) |
|---|---|---|---|
| tt, 27 C | 662 | 375 | 3.57 |
| slow, -20 C | 938 | 474 | 3.74 |
| slow, 85 C | 954 | 492 | 3.74 |
| fast, -20 C | 566 | 288 | 3.56 |
| fast, 85 C | 587 | 306 | 3.56 |

The last column is one clock plus the envelope delay less the carrier delay. It is when the
baseband should change the carrier's phase at lo_p so that amplitude and phase of a symbol meet at
rf_out. We publish one value, 3.65 ns after the rising clk edge that samples the code, which
leaves at most 95 ps of skew at any corner. The EVM model must apply that remaining skew. The
decoder view carries the kit flop's typical clock-to-Q at every corner, so the slow and fast
envelope delays move only with the enable buffers and the cells. The figures come from the same
CI run as the README's table, on the schematic.

## Plots

Both plots are from the schematic, drawn by `make plots` (tools/plots.py) from the same CI run as
the README's table. The drains are from the full bench at tt, in the last half of the code-63
window. The transfer curves are from the sweep bench at each corner, one point a code, with the
phase taken against code 63.

![Drains at code 63](drain_full_code.png)

![AM-AM and AM-PM](am_am_pm.png)

## Changes from the 65 nm form

| 65 nm form | here | reason |
|---|---|---|
| 8 bits, 15 thermometer and 4 binary cells | 6 bits, 63 thermometer cells | every step is one unit, with no binary weighting to match |
| 2:1 transformer, primary tuned, 1 V | 1.8:1, secondary tuned, 1.2 V | with coupling 0.8 and Q 12, primary tuning leaves too little output |
| thin-oxide cascode | sg13_hv cascode, gate on vdd | the drains swing beyond any thin-oxide device |
| off-chip lookup predistortion, measured | static lookup of the simulated corner table in the model | the figures here are before trim or predistortion |
| FIR filter, LVDS receivers, CML carrier receiver | none | outside this IP |
