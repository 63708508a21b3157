# polar_pa datasheet

polar_pa is a 6-bit polar RF-DAC that works as the transmit power amplifier of a 2.4 GHz WLAN radio
on IHP SG13G2. The phase-modulated carrier arrives at lo_p and lo_n, and a 6-bit amplitude code
selects how many of 63 identical current-mode inverse Class-D cells follow it. The cells' drains are
summed in a centre-tapped 1.8:1 transformer that drives 50 ohm. Every figure in this sheet names the
run that made it and says whether the array in it was the drawn, extracted one or the schematic.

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

## Operation

A registered decoder turns the code into 63 thermometer enables. Each enable gates one cell through
a NAND on each side, so an enabled cell switches its two sg13_lv_nmos switches in antiphase with the
carrier, and a disabled cell holds both off. An sg13_hv_nmos cascode above each switch, with its
gate on vcas (vdd, filtered), keeps the switch below 1.32 V while the drain swings to about 3 V.
With N cells enabled, the differential drain amplitude follows

    V_p(N) = pi VDD N / (N + k0),    k0 = pi^2 R_u / (2 R_p)

where R_u is one cell side's on-resistance (switch and cascode) and R_p the differential load that
the transformer presents.

The carrier must run whenever any cell is enabled. With the carrier stopped, one switch of every
enabled cell stays on across half of the primary, and the decoder keeps its code because clk stops
too. Take rst_n low, or let code 0 reach the enables, before the carrier stops.

Two additions keep the cells inside their limits over the corners. While a drain is high, a 2 um
PMOS lifts its cascode's source toward the rail vpre, so the cascode carries the drain peak less
the lift instead of less vcas - Vth. Its gate comes from a two-inverter copy of the NAND and driver
delay, fed by its own carrier lines (prp, prn), so it acts in disabled cells too. The rail is vdd
through 20 ohm with a 4 mA bleed, which keeps it 80 mV under vdd when no cell draws. Every lifted
source returns its charge to the drain when the drain next falls, and the full bench prints that
current. Second, each disabled cell hangs a 24 fF MIM on each carrier line through a PMOS that its
enable turns off. The carrier therefore reaches the switches later at low codes, which cancels the
drains' phase lead there and holds AM-PM over codes 32 to 63.

casc_bias also watches vdd_pa. Until the drain supply is up, its detector holds the pre-charge
lines high, so no pre-charge PMOS can feed the drains from vdd at power-up.

## Ports

| port | direction | description |
|---|---|---|
| vdd_pa | supply | drain supply at the transformer centre tap, 1.14 to 1.26 V |
| vdd | supply | decoder, carrier chain, gates, drivers, bias and pre-charge rail, same range |
| vss | ground | core ground: decoder, carrier chain, cells, bias and decoupling |
| vss_rf | ground | return of the transformer's secondary and its tuning MIM, with bonds of its own |
| lo_p, lo_n | input | phase-modulated carrier, 2.44 GHz, CMOS levels, and must run while any cell is enabled |
| clk | input | 305 MHz amplitude clock, a fixed phase of the carrier divided by 8 |
| rst_n | input | decoder reset, active low and asynchronous, all cells off |
| code[5:0] | input | amplitude code, sampled on the rising edge of clk |
| rf_out | output | single-ended output into 50 ohm |

## Operating conditions

| condition | range |
|---|---|
| vdd and vdd_pa | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| load | 50 ohm at rf_out |
| carrier | 2.44 GHz, CMOS levels, from a 50 ohm source with 25 ps edges in the benches |
| power-up | either supply first, each ramped over at least 90 ns; the pre-charge waits for vdd_pa |
| returns | vss and vss_rf each through about 0.3 nH of down bonds, joined on the board |

## Figures

Typical is tt at 27 C. Minimum and maximum are taken over the three corners (tt, slow and fast of
the operating conditions), and for the full bench over both temperature ends of each corner too.
The source column says what was simulated: the drawn array extracted (in the whole circuit with the
decoder, carrier buffer, bias and transformer, or alone), the schematic cells, or the model, and
which bench made the figure. Every figure comes from the run of `.ci/run` on a clean clone of
commit 0468ea2 that the README names. Full-code figures are read over one clock that opens about 20
ns after code 63 reaches the enables, once the supplies have settled, and the settled total DC
power with both supply pins held at 1.20 V comes from the power bench. Where two efficiencies are
given, the first is drain efficiency as the specification defines it (output over the drain
supply's power), and the second counts every supply, the pre-charge rail's charge among them, which
returns to the drains every cycle.

| figure | condition | min | typ | max | limit | source, bench |
|---|---|---|---|---|---|---|
| output (dBm) | code 63 | 12.73 (slow, 85 C, open) | 14.68 | 15.58 (fast, -20 C) | 13, and 14 at tt | extracted, full |
| drain efficiency (%) | code 63 | 27.4 (slow, 85 C, open) | 35.6 | 39.6 (tt, -20 C) | 30 | extracted, full |
| efficiency from every supply (%) | code 63 | 12.5 (slow, 85 C) | 15.1 | 16.7 (slow, -20 C) | | extracted, full |
| total DC power (mW) | code 63 | 150.2 (slow, 85 C) | 194.3 | 231.6 (fast, -20 C) | 200 at tt | extracted, full |
| total DC power, both supply pins at 1.20 V (mW) | code 63, tt | | 197.6 | | 200, project row | extracted, power |
| efficiency from every supply, both pins at 1.20 V (%) | code 63, tt | | 15.9 | | | extracted, power |
| pre-charge rail current (mA) | code 63 | 0.0 (slow) | 5.1 | 8.2 (fast, -20 C) | | extracted, full |
| cascode drain-source peak (V) | reset, 0, 62, 63, 32, 0, 63, 0 | 2.14 | 2.73 | 3.29 (fast, -20 C) | 3.6 | extracted, full |
| switch terminal peak (V) | same sequence | 1.171 | 1.235 | 1.294 (fast, -20 C) | 1.32 | extracted, full |
| any thin-oxide device or carrier input (V) | same sequence | 1.256 | 1.320 | 1.376 (fast, -20 C, open) | 1.32, project row | extracted, full |
| phase step, code 63 to 32 (deg) | half a clock after the step | 0.48 | 1.25 | 2.43 (tt, 85 C) | 8, project row | extracted, full |
| switch-gate rise and fall, 10 to 90% (ps) | code 63, near cell | 56 and 43 (fast, -20 C) | 69 and 56 | 85 and 74 (slow, 85 C) | | extracted, full |
| both switches of a cell on (% of the period) | code 63 | 13.5 (fast, -20 C) | 16.6 | 20.3 (slow, 85 C) | | extracted, full |
| rising code steps | codes 0 to 63 through the decoder | 63 | 63 | 63 | 63 | extracted, sweep |
| AM-PM (deg) | codes 32 to 63 | 1.84 (fast) | 3.38 | 3.63 (slow) | 8 | extracted, sweep |
| code nearest 6 dB back-off | | 13 (fast) | 14 | 20 (slow) | | extracted, sweep |
| drain efficiency at that code (%) | | 19.2 (fast) | 22.5 | 22.5 | 18 | extracted, sweep |
| drain efficiency near 6 dB back-off at ss, 1.14 V, 85 C (%) | code 22 | | | 14.9 (open) | 18, project row | extracted, backoff |
| 20 MHz 64-QAM EVM (dB) | average output 8 dB under code 63, worst of 8 mismatch draws | -40.7 (slow) | -40.2 | -39.6 (fast) | -28 | model, model |
| EVM of the lookup alone (dB) | no mismatch, skew or noise | -42.0 (slow) | -40.7 | -40.0 (fast) | | model, model |
| model against the extracted array (dB) | largest of codes 4 to 63 | 0.66 (fast, open) | 0.68 (open) | 1.41 (slow, open) | 0.5 | model and extracted, model |
| amplitude skew after the 3.58 ns alignment (ps) | code 0 to 63 | -50 (fast) | -13 | 209 (slow) | | extracted, model |
| unit-cell amplitude sigma (%) | 40 seeds, code 32 | 0.78 (fast) | 0.98 | 1.22 (slow, open) | 1, project row | schematic cells, model |
| unit-cell phase sigma (deg) | 40 seeds, code 32 | 0.73 | 0.79 | 1.26 (slow) | | schematic cells, model |
| switch-gate p/n skew (ps) | worst of 20 mismatch samples, code 32 | 5.10 (fast, open) | 5.78 (open) | 10.50 (slow, 4 samples unmeasured, open) | 3, project row | schematic cells on the extracted lines, carrier |
| switch-gate duty (%) | 20 mismatch samples | 32.0 (slow, open) | 54.9 to 59.6 (open) | 81.7 (slow, open) | 48 to 52, project row | schematic cells on the extracted lines, carrier |
| vdd_pa lift with vdd first (mV) | code 63 out of reset, fast, 100 ns ramps | | | 8.1 | 20, project row | reduced circuit, powerup |
| cascode and thin-oxide peak at power-up (V) | fast, -20 C | | | 3.20 and 1.347 | 3.6 and 1.32 | reduced circuit, powerup |
| array alone (dBm) | code 63 | 14.41 (slow) | 14.82 | 14.78 (fast) | 10, project row | extracted, array |
| decoder testbench failures | every ordered code pair, 4,000 random cycles, 96 resets | | 0 | | 0 | RTL in Icarus, logic |
| outputs unknown after reset | from unknown inputs | | 0 | | 0 | RTL in Icarus, logic |
| routing violations | stock OpenROAD flow | | 0 | | 0 | routed decoder, flow |
| worst setup or hold slack (ns) | 305 MHz, 5% derate | 0.192 (fast, hold) | | 0.467 (slow, hold) | 0 | routed decoder, flow |

## Output network

The shunt MIM sits across the secondary, and the primary is tuned by the array's own drain
capacitance, which the drawn buses raise by 1.7 pF a side. The network is therefore fitted on the
extracted array: secondary 0.35 nH, primary 1.13 nH (1.8:1), coupling 0.8, 8.0 pF across the
secondary, half-winding coupling 0.30. The first drawing carried 2.1 pF a side and took 7.0 pF and
0.20. On the redrawn drains that fit left code 32 7.9 deg behind code 63 at ss and 85 C, and 8.0 pF
brings the step back under 1 deg there. The coils are modelled with the kit metal's temperature
coefficient, so their Q is 12 at 27 C and about 10 at 85 C, as a real coil would lose Q when hot.
The centre tap is fed through 50 pH, with five undamped 70 um MIM units and 880 pF of thick-oxide
MOS capacitance behind about 1 ohm. The secondary's cold end and its MIM return on vss_rf, so the
load current stays off the core's ground: with one return for both, a scratch run put 119 mV at
2.44 GHz on the core's vss at fast and -20 C, against 0.8 mV with two.

## Decoupling and MIM area

| where | MIM | MOS capacitance |
|---|---|---|
| vdd (spice/pa_decap.spice) | 20 units of 70 um, 147 pF, 0.098 mm2 | 2 nF thin oxide behind 0.4 ohm, 0.165 mm2 |
| vcas (casc_bias) | none | about 380 pF thin oxide, 0.032 mm2 |
| vpre (casc_bias) | none | about 120 pF thin oxide, 0.010 mm2 |
| centre tap (pa_xfmr) | 5 units of 70 um, 37 pF, 0.025 mm2 | 880 pF thick oxide behind 1 ohm, 0.175 mm2 |
| secondary tuning | 8.0 pF, 0.005 mm2 | |
| array (128 carrier loads) | 0.0018 mm2 | |
| detector filter | 0.6 pF, 0.0004 mm2 | |

The MIM adds up to about 0.13 mm2, under the kit's recommended 0.175 mm2 per chip (rule MIM.gR).

## Layout

The drawn core is pa_array, about 0.28 mm2: 63 cells and the spare in an 8 by 8 grid in the order of
layout/array_map.csv, inside a ring of dummies that hold only the output devices with every
terminal on vss, all in one orientation. Each cell is 53.4 by 44.5 um. The drains run on TopMetal1
straps to two TopMetal2 trunks that leave the top edge toward the transformer, with leads of equal
length. lop and lon arrive through two half trees each, fed from TopMetal2 risers, and each row line
ends at its own leaf. prp and prn keep one H-tree each. vdd, vpre, vcas and vss are grids, and a vss
track runs beside every enable line. The cascode's drain and source are wired over their own stripes
only. The layout is drawn by a Magic script on the kit's generators, and signoff judges it DRC
clean, LVS matched and extracted.

![pa_array](pa_array.png)

The series resistance of the drawn wires, from tools/pa_wires.py: drain buses 0.42 ohm each, ground
grid 0.18 ohm, lop and lon trees 4.6 ohm, prp and prn trees 12.5 and 12.7 ohm. The merged
extraction adds 1.72 pF to each drain and 1.1 to 1.25 pF to each carrier line.

## Timing of amplitude against phase

The code is sampled on a rising clk edge, and the enables change on the next rising edge, one
clock (3.28 ns) later plus the flop's clock-to-Q and the enable buffer. The full bench measures the
two paths from the pins on the extracted array. The envelope delay runs from the clk edge that loads
the enables to half of the new amplitude at rf_out, and the carrier delay from a lo_p edge to
rf_out at code 63.

| corner, temperature | envelope delay (ps) | carrier delay (ps) | phase change after the sampling edge (ns) |
|---|---|---|---|
| tt, 27 C | 687 | 383 | 3.58 |
| tt, -20 C | 675 | 378 | 3.58 |
| tt, 85 C | 703 | 392 | 3.59 |
| slow, -20 C | 1048 | 476 | 3.85 |
| slow, 85 C | 1070 | 493 | 3.86 |
| fast, -20 C | 530 | 291 | 3.52 |
| fast, 85 C | 574 | 310 | 3.54 |

The last column is one clock plus the envelope delay less the carrier delay, the moment at which
the baseband should change the carrier's phase at lo_p so that amplitude and phase of a symbol meet
at rf_out. The carrier delay is timed inside the code-63 window, where every edge of the chain has
passed. The decoder view takes its flop delays from the Liberty of the nearest characterised
corner, and the slow Liberty is for 1.08 V and 125 C, so the slow rows are a pessimistic bound:
they moved about 0.27 ns later with it. We still publish 3.58 ns after the rising clk edge that
samples the code, which leaves at most 0.06 ns of skew at tt and fast and up to 0.28 ns at slow.
The model bench applies what is left after 3.58 ns to the EVM: -13, 209 and -50 ps at tt, slow and
fast, which leaves the EVM at -40.7 dB at slow.

## Plots

All plots except the switch-gate edges and the layout are drawn by `make plots` (tools/plots.py)
from the CI run on 0468ea2. Output and drain efficiency
against code, and the transfer curves, come from the sweep bench at each corner on the extracted
array, one point a code, with the phase taken against code 63. The drains are from the full bench at
tt, in the last half of the code-63 window. The EVM curves are the model's at each corner, with the
worst mismatch draw, over 6 to 12 dB of back-off from full-code output.

![Output and drain efficiency against code](efficiency.png)

![AM-AM and AM-PM](am_am_pm.png)

![EVM against average output power](evm.png)

![Drains at code 63](drain_full_code.png)

Below 8 dB of back-off the EVM is set by clipping of the OFDM peaks at code 63. Above it, the
steps at low codes set it, and it rises slowly as the signal moves down into them.

With up to 62 disabled cells loading lop and lon, the enabled cells' switch gates are slowest at low
codes. At the slow corner and 85 C, on the reduced circuit (schematic cells with the first drawing's
wire loads, `make gate-edges`, run before the 7.0 pF secondary MIM, the sg13g2_buf_8 enable buffers
and the redraw, and not run again since), lop swings from 0.16 to 0.87 V at the cells with 85 ps edges at codes 1 to 17, and
the enabled switch gates reach 1.09 to 1.11 V with 72 to 75 ps rises and 57 ps falls. Drain
efficiency there is 13.5% at code 13 and 17.1% at code 17, which is why the back-off efficiency is
tight.

![Switch-gate edges at low codes](gate_edges.png)

## EVM model

The EVM of the specification comes from a model, because a transistor run of an OFDM frame would
take days. The model bench builds it at each corner from its own runs:

- The corner's table: output amplitude and phase against lo_p at every code from 1 to 63, on the
  reduced circuit (carrier buffer, bias, drawn wire loads and the transformer, with the array as an
  enabled and a disabled group of schematic cells), each code 1.5 clocks from the operating point.
  Code 0 holds every cell off and is taken as zero output.
- The lookup: each wanted amplitude, sampled on the 305 MHz clock and held, goes to the code whose
  table amplitude is nearest, and that code's phase is removed from the carrier, as a baseband
  lookup would. Peaks above full code clip at code 63.
- The signal: 20 MHz 64-QAM OFDM as in IEEE 802.11a/g (64-point FFT at 20 MS/s, 48 data and 4
  pilot subcarriers, 16-sample cyclic prefix), 300 symbols with a fixed seed, average output 8 dB
  under full code. The error of an ideal clipper on the same frame is swapped for its mean over
  eight frames of 2,000 symbols, which held the figure within 0.06 dB over eight seeds where the
  plain frame spread 2.3 dB.
- Unit mismatch: one cell apart from the groups at 40 fixed seeds gives its amplitude and phase
  against the mean cell. Eight fixed draws of the 63 cells from those samples (Gaussian with their
  covariance) are applied as running sums, and the worst draw is the figure.
- Skew: the eight-code run on the whole circuit times the envelope (clk edge to half of full-code
  output after a 0 to 63 step) and the carrier (lo_p to rf_out), and what is left after the
  published 3.58 ns moves the amplitude against the phase.
- Carrier-path noise: ngspice has no periodic noise analysis and its devices are silent in
  transient, so this is an estimate. .noise of carrier_buf's first inverter, held at its trip point,
  gives the input-referred noise from 1 MHz to 20 GHz, which over lo_p's edge slope gives a jitter,
  applied as a random phase over the channel.
- The receiver: decimation to 20 MS/s, the 48 data subcarriers and one complex gain, then EVM.

The model also predicts output against code from its own equations, with parameters from block
simulations at the same corner: one cell side's on-resistance R_u and current limit I_lim (the p
side switched on, its drain swept), the drain capacitance of the extracted array with every switch
off, and the load and efficiency of pa_network with that capacitance at the drains:

    V_sw = pi VDD N / (N + k0),  k0 = pi^2 R_u / (2 R_p),   V_cl = (2 / pi) N I_lim R_p
    1 / V_p^2 = 1 / V_sw^2 + 1 / V_cl^2,                    P_out = eta V_p^2 cos(phi) / (2 R_p)

R_p and phi are the magnitude and angle of the drains' load. The prediction is held against the
whole circuit with the extracted array at codes 63, 52, 40, 32, 24, 16, 8 and 4, run through the
decoder one code a clock.

## Decoder

therm_dec is synthesisable SystemVerilog. Its self-checking testbench runs every ordered pair of
codes on consecutive clocks and 4,000 random cycles against its own reference, with resets asserted
in either clock phase and released mid-run. The reset test starts with clk, rst_n and code unknown
and counts every enable that is not a known 0 after reset. The stock OpenROAD flow takes it to a
routed, filled layout at 305 MHz and times it at the slow and fast Liberty corners with a 5% derate.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| one column's drain straps joined to the opposite trunks | tests/faults/swapped_trunk.patch | LVS of pa_array |
| every n-side NAND gated by lop instead of lon, in schematic and layout alike | tests/faults/nand_on_lop.patch | array_pout, the array's own output row |
| both cascodes of the unit cell's schematic placed as sg13_lv_nmos, the drawn array unchanged | tests/faults/lv_cascode.patch | model_agreement_typ, the model against the extracted array at tt (8.09 dB against 0.5 dB in the CI run on 1c9208a); it runs only with `signoff run --release` and stands in the pending list |
| the decoder's input rank without its asynchronous reset | tests/faults/input_rank_no_reset.patch | logic_bench |

## Open items

signoff/pending lists every row not met, with its figure and reason. On the drawn array these are
the full-code output and drain efficiency at slow and 85 C, back-off efficiency at the same point,
the thin-oxide row at carrier_buf's inputs and the carrier-load node, the unit-cell amplitude
spread at slow, and the skew and duty at the switch gates under mismatch. The model's output
prediction misses the 0.5 dB agreement at every corner, and its corner table, taken from the
reduced circuit, differs from the whole circuit's sweep by more than 0.1 dB and 1 deg at low codes.
Two crossed corners miss too, on the reduced circuit with the first drawing's network: AM-PM at ss
with bcs passives, and drain efficiency with wcs passives at ff and at tt. Row buffers, a clamp in
place of the pre-charge bleed, the NAND and driver against the switch, full-cell dummies and a
fixed floorplan for the layout script are not built.

## Changes from the 65 nm form

| 65 nm form | here | reason |
|---|---|---|
| 8 bits, 15 thermometer and 4 binary cells | 6 bits, 63 thermometer cells | every step is one unit, with no binary weighting to match |
| 2:1 transformer, primary tuned, 1 V | 1.8:1, secondary tuned, 1.2 V | with coupling 0.8 and Q 12, primary tuning leaves too little output |
| thin-oxide cascode | sg13_hv cascode, gate on vdd, source pre-charged | the drains swing beyond any thin-oxide device, and the lift keeps the cascode under 3.6 V at fast |
| none | carrier load on disabled cells | the hv cascodes' capacitance makes the drains lead at low codes |
| off-chip lookup predistortion, measured | static lookup of the simulated corner table in the model | the figures here are before trim or predistortion |
| FIR filter, LVDS receivers, CML carrier receiver | none | outside this IP |
