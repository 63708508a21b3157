# Design notes

Failures met while bringing up the first transistor-level cut, each with its cause and fix. Figures
are from the schematic at tt unless a note says otherwise. Those of the full and sweep benches come
from `signoff sim signoff/polar_pa.toml full` or `sweep` on the circuit of the time. The transformer
search, the solver comparison and the one-cell R_u runs were scratch decks built around the same
netlists, and they are not kept in the repository.

## Switch gates high for 70% of the cycle

The first full-code run gave 13.8 dBm and 25% drain efficiency at tt, with 95 mW from vdd_pa. The
drains showed the reason: each switch turned on while its own drain was still near 3 V. The gating
NAND had a 0.6 um pull-up against a stack of two 0.8 um devices, so the switch gate rose early and
fell late, and both switches conducted for a large part of every cycle. Widening the NAND pull-up to
0.8 um balances its edges and keeps every NAND device at or under a third of the driver. Drain power
fell to 71 mW, and output rose to 14.5 dBm at 39.5% efficiency.

## Transformer fit did not hold on the transistor array

pa_xfmr sets its half-winding coupling and secondary MIM from one drain capacitance, a small-signal
fit that assumed 2.7 pF a side. The array's drain capacitance is anything but linear: about 1.6 pF a
side at 3 V and 10 pF below 0.5 V, where the cascodes conduct and add their gate and source
capacitance. With the fitted values the drains clipped flat near 2.6 V. We searched half-winding
coupling (0 to 0.55) and secondary MIM (3.5 to 6.5 pF) in a code-63 transient of the array, carrier
buffer and transformer, and chose 0.12 and 4.5 pF for the best efficiency with more than 14.4 dBm.
The values are passed to pa_xfmr from the top level. With them the even-mode inductance at each
drain is 0.77 nH, which resonates with the off-state drain capacitance (1.6 to 1.9 pF) at 4.2 to
4.5 GHz, somewhat below 2f0. A coupling that puts the small-signal resonance at 4.88 GHz (0.26 for
1.8 pF) gave 2 to 3 points less efficiency in the same search. The fit in pa_xfmr still serves as
the starting point for a refit after extraction.

## Full-circuit transient at 75 s per ns

The whole circuit ran at about 75 s of CPU per ns of transient, 15 times the plan's estimate, which
would have put a sweep corner at several hours. Two causes showed in ngspice's accounting: the
sparse solver spent as long factoring as the models spent loading, and the step stayed near 2 ps
because the charge tolerance let the small logic gates set it. KLU and chgtol = 1e-12 bring the step
to the 5 ps limit and the cost to about 13 s per ns. The change was checked by running the full
bench at tt both ways: output differed by 0.0013 dB, efficiency by 0.05 points and cascode stress
by 8 mV.

## Decoder co-simulation hung on a 63-bit port

ngspice's Icarus bridge carries each Verilog port as one 32-bit word, and spun without end when the
63 enables left as one port. A small wrapper, seen only by Icarus, splits the enables into three
21-bit ports. The SPICE side still has one input vector and one output vector.

## Missing compiled decoder was silent

When the compiled RTL was not found, vvp printed one line and ngspice ran on with every enable low
and exited 0. Both benches now fail on that line in the simulator's log, and the full bench also
checks that en1 and en63 are high at code 63 and low again at the end.

## Carrier skew at the slow corner

With one cross-coupled pair at the outputs, p/n skew at ss, 1.14 V, -20 C was 5.8 ps against a
3 ps budget. A second, smaller pair at the third stage brings it to 1.2 ps.

## Sweep window cut by the printed stop time

The last settled window of each sweep segment ended exactly at the end of the transient, and the
stop time printed with six digits fell 2 fs short of it, so the measurement refused the window. The
run now goes 20 ps past the last window.

## First code of each sweep segment read low

The first sweep at tt rose at all 63 steps, but the step into the first code of every segment was
about 0.02 dB smaller than its neighbours, and at the top codes a step is only 0.025 dB. The output
was still drifting at the end of the two-clock lead-in: vdd rang for about 20 ns on its 400 pF
against the bench's 1 nH (Q near 16), and vcas followed its own 50 ns time constant. 35 of the 55
vdd MIM units now sit behind 1.5 ohm of rsil, and the cascode-bias resistor is 9.3 ohm instead of
99 ohm, so vcas settles in about 5 ns. The boundary steps now match their neighbours (0.025 dB at
code 56 against 0.029 dB at 59), and AM-PM at tt fell from 9.2 to 8.4 deg.

## Carrier delay aliased by one period

The first carrier-delay figure paired each lo_p edge with the next switch-gate edge, which at the
slow corner belongs to the previous carrier cycle, and it read the switch's inversion as half a
period of delay. The measurement now takes lo_p to lop from the first edge after the carrier
starts, lop to the gate edge by edge, and the gate to rf_out by phase with the inversion removed.

## A pending row that covered nothing

The first CI run listed the cells' logic check as pending, on the belief that the full bench stood
in for it. With no Liberty given, signoff judges that check not applicable, so the row covered
nothing and failed the run. The row and the cells' stand-in settings were removed.

## xschem netlists that exited 10 with no message

After the new ports were added, carrier_buf's and casc_bias's netlists came out without the new
pins on the .subckt line, and xschem exited 10 with an empty log. Each block has a symbol beside its
schematic, and xschem takes the subcircuit's pins from the symbol. The symbols got the new pins,
with the same directions as the schematic's pin cells (an inout pin declared as an input also
gave exit 10), and the kit's device check wants MOS sizes with a u suffix.

## Corner closure on the schematic

The first cut missed three corner rows: 12.47 dBm at slow and 85 C, 3.62 V of cascode stress at
fast and -20 C, and 8.4 to 13.0 deg of AM-PM. The architecture's revision gave the remedy, a
carrier load on disabled cells for AM-PM and a cascode-source pre-charge that breaks the trade of
output at slow against stress at fast. We searched with the reduced circuit (benches/reduced.py and
polar_pa/reduced.py: carrier buffer, bias, wires, transformer and the array as two grouped cells),
which takes about 25 s a run, and confirmed on the whole circuit. Unless a note says otherwise,
the figures below are from the reduced circuit on the schematic, with the stress taken over the
0 to 62 step and the following clocks, and AM-PM as the phase of code 32 less that of code 63, each
code three clocks after a step from code 0.

### Attempt 1: the pre-charge set

Each cell side got a 2 um PMOS from the rail vpre to the cascode source, gated by a two-inverter
copy of the NAND and driver delay on its own carrier line (prp, prn), and a 10 fF MIM from its lo
line to a node that a 6.5 um PMOS ties to vdd while the cell is disabled. The NAND went to 2 um, the
driver to 12/6 um, the switch to 20 um, and the half-winding coupling to 0.20. The rail was vdd
through 6 ohm of rsil with a 14 mA bleed, so it sat at least 80 mV under vdd when no cell drew.
We left out the two cancelling capacitors of the architecture, because the bleed already keeps the
disabled source under vdd and Magic's MIM generator draws nothing under 6 fF.

- The first pre-charge lines came from a NAND and two inverters ending in 26/12 um. At slow and
  85 C prp swung only to 0.78 V, the pre-charge PMOS never turned off, vpre fed the switches every
  cycle and the output fell to 3.2 dBm. The lines now copy the lop chain (a NOR of lo and readyb,
  then three stages, the last half of lop's), so they track it over corners.
- vdd rang to 1.315 V after the 0 to 62 step at fast and -20 C with the old 400 pF. It now has
  2 nF of thin-oxide MOS capacitance behind 0.4 ohm beside 147 pF of MIM (spice/pa_decap.spice),
  and peaks at 1.261 V.
- The centre tap rang to 1.389 V after the same step. 880 pF of thick-oxide MOS capacitance
  behind about 1 ohm took it to 1.308 V and the cascode stress from 3.58 to 3.37 V.

With these, slow and 85 C gave 13.09 dBm, fast and -20 C 3.38 V of cascode stress and 1.278 V on
the switch, and AM-PM 1.2 to 4.6 deg over the locked corners at both temperature ends. Every other
thin-oxide device stayed under 1.32 V except the delay copy's output, which a Miller kick from its
own input lifted to 1.323 V.

### Attempt 2: a wider switch

A 24 um switch gave 13.22 dBm at slow and 85 C (+0.13 dB) and 3.48 V at fast and -20 C (+0.11 V).
A half-winding coupling of 0.25 instead of 0.20 changed nothing at slow.

### Attempt 3: a later, gentler pre-charge

The delay copy's first inverter got a 0.5 um pull-up (was 1 um) and the second grew to 3/1.5 um.
The slower edge into the second inverter cut its Miller kick, and the later turn-on lets the drain
rise before the source is lifted. Slow and 85 C gave 13.37 dBm, fast and -20 C 3.48 V of cascode
stress, 1.278 V on the switch and 1.291 V on any thin-oxide device, every row on its target before
extraction. The whole circuit at tt agreed with the reduced circuit within 0.01 dB, 0.02 V and 0.1
points of efficiency (`signoff sim signoff/polar_pa.toml full --corner tt`: 14.83 dBm, 43.8%,
3.04 V at 27 C). Its 63 to 32 phase step read 2.2 deg against 0.2 deg in the reduced circuit, which
measures code 32 three clocks after a step from code 0 rather than half a clock after code 63.

### Carrier load against the crossed corners

The first run of the crossed corners (`make crossed`, below) with the 10 fF load put AM-PM at
7.4 deg at ss, 1.14 V, -20 C with typical passives and 10.0 deg with bcs passives, against 1.1 to
2.7 deg elsewhere. The load was too small for the slow transistors, whose drains lead most. At
14 fF the phase of code 32 against code 63 moved from +7.4 to +5.1 deg at ss cold and from -0.4 to
-2.9 deg at fast and -20 C, about 0.6 deg per fF at both ends. 15 fF (a 2.92 um MIM) centres the
two ends near plus and minus 4 deg.

### What the drawn array added

The first extraction of the drawn array (layout/pa_array.tcl, merged as tools/pa_extract.py does it)
carried 2.1 pF of wiring on each drain bus, about 1.5 pF on each of the four carrier lines behind
12.7 ohm of tree, and 17 fF on each switch gate, 31 fF on each cascode source and 11 fF on each NAND
output. The schematic had estimated 0.3 pF, 0.3 pF and 0.1 ohm, 4 fF and 3 fF. The array's own
bench (`signoff run signoff/pa_array.toml`) read 13.65, 11.25 and 13.92 dBm at tt, slow and fast,
against 14.62, 14.43 and 14.59 dBm for the same bench on the schematic. The drain straps are
TopMetal1 columns 10.7 um wide over the whole array, which is where the drain capacitance comes
from. The wires of the reduced circuit now carry the drawn values, and the unit cell's wire
estimates were raised to the drawn ones, so the searches below see the drawn loads.

Three attempts at the full-code output, each on the reduced circuit with the drawn loads:

1. The transformer refitted to the drawn drain capacitance. With the old network (0.57 nH
   secondary, 4.5 pF) tt gave 13.10 dBm at 23.5% drain efficiency, because the extra 2.1 pF a side
   detuned the primary. Separate runs showed the drain capacitance was the cause: the carrier lines
   alone cost only 0.2 dB. A 0.35 nH secondary with 6.5 pF across it gave 14.04 dBm and 38.7% at
   tt. At slow and 85 C the cells stopped switching altogether (-88 dBm): lop reached only 0.80 V at
   the cells.
2. carrier_buf's last two stages made 2.5 times larger (lop stage 264/120 um) and the first two
   scaled to keep the taper. lop at the cells now swings to 1.01 V at slow and 85 C, and the output
   there came back to 11.47 dBm. tt gave 14.29 dBm.
3. The gating NAND made 4 um (was 2 um). Its output had swung only between 0.29 and 0.85 V at slow
   and 85 C. The output there rose to 12.00 dBm, and further network changes (secondary 0.30 to
   0.42 nH, 5.5 to 8.5 pF, half-winding coupling 0.10 to 0.20) stayed between 11.4 and 12.0 dBm.
   tt gave 14.18 dBm and fast and -20 C 3.0 V of cascode stress.

The whole circuit on the extracted array then gave 14.43 dBm at tt, 12.49 dBm and 28.8% at slow
and 85 C and 13.60 dBm at slow and -20 C in the CI run, 0.25 to 0.5 dB above the reduced circuit's
figures. The output at slow and 85 C is limited by the drive of the drawn lines and cells, not by
the network. What would fix it is a carrier tree with a fraction of the present resistance and
capacitance (TopMetal2 trunks, narrower row lines) and drain straps a third as wide, both layout
changes. The row stays open with its figure.

### AM-PM and power after the extraction attempts

With the drawn loads and the stronger NAND and carrier buffer, code 32 led code 63 by 3.5 to 6.2 deg
over the locked corners (reduced circuit), and the total DC power at tt reached 202 mW against the
200 mW row. The carrier load went from 15 to 18 fF (3.5 to 5.0 deg) and then to 24 fF (0.3 to
2.6 deg), a 3.75 um MIM. The secondary MIM moves the phase as much: 5.5 pF put it at 5.1 to
12.4 deg with 18 fF, and 7.0 pF at -1.5 to 0.3 deg with 24 fF, so the passives corners move
AM-PM by about 4 deg each way. We kept 6.5 pF. The pre-charge rail's feed went from 6 to 10 ohm
and its bleed from 14 to 8 mA, which keeps the rail 80 mV under vdd at code 0 and took the total
power at tt to 195 mW. Cascode stress rose by 0.03 V, to 3.00 V at fast and -20 C.

### Crossed corners

`make crossed` runs the reduced circuit (with the drawn loads) at the crossings of the
specification's ranges that the locked corners leave out, and carrier_buf at sf and fs. These are
the figures of the present circuit (7.0 pF secondary MIM, sg13g2_buf_8 on the enables). Output and
efficiency are at code 63, AM-PM is code 32 against code 63, stress is over the 0 to 62 step.

| corner | output (dBm) | drain efficiency (%) | total power (mW) | AM-PM (deg) | cascode (V) | any thin-oxide (V) |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -20 C | 13.23 | 33.8 | 156 | 6.2 | 2.35 | 1.206 |
| ff, 1.14 V, 85 C | 13.36 | 30.6 | 185 | 0.8 | 2.22 | 1.204 |
| ff, 1.26 V, -20 C | 15.42 | 36.7 | 242 | 4.4 | 2.90 | 1.319 |
| tt, passives wcs | 14.10 | 29.4 | 208 | 4.3 | 2.45 | 1.284 |
| tt, passives bcs | 14.22 | 35.8 | 192 | 3.5 | 2.59 | 1.280 |
| ss, passives bcs | 13.20 | 33.3 | 156 | 12.8 | 2.37 | 1.205 |
| ff, passives wcs | 14.45 | 26.0 | 254 | 6.1 | 2.53 | 1.315 |
| sf | 13.88 | 36.7 | 189 | 2.3 | 2.23 | 1.275 |
| fs | 14.55 | 31.0 | 209 | 3.2 | 2.81 | 1.288 |

carrier_buf at sf and fs gave 0.09 and 0.07 ps of p/n skew and 49.2 and 49.5% duty on lop, so its
edges stay balanced when the two device types move apart. Every block kept working at every
crossing. Three figures miss a limit. AM-PM is 12.8 deg at ss with bcs passives, because the
secondary MIM sets the network's phase slope and bcs makes it smaller, so the drains' lead is no
longer cancelled. Drain efficiency is 26.0% at ff and 29.4% at tt with wcs passives. The reduced
circuit reads drain efficiency 1 to 5 points and the phase step 2 to 4 deg low against the whole
circuit at the locked corners (below), so the whole circuit may meet the tt figure, but that has
not been run. signoff's `at` reaches supply and temperature only, so the passives crossings can't
be rows of the configuration, and they stand in the pending list under their own keys. With
6.5 pF and sg13g2_buf_1 the same table gave 9.5 deg at ss and -20 C, 14.4 deg with bcs passives
and 27.7% at ff with wcs passives, and the first run, with the 10 fF carrier load and the estimated
wires, had every row met except AM-PM at ss (7.4 and 10.0 deg).

### Carrier buffer under mismatch

carrier_buf driving the array's lines with signoff's fixed-seed mismatch sample (benches/carrier.sp,
20 samples a corner) gave p/n skew up to 4.1, 5.3 and 3.1 ps at tt, slow and fast against the 3 ps
budget, and lop duty from 47.4 to 52.2%, 43.0 to 55.3% and 47.9 to 51.5% against 48 to 52%. The
kit draws a 2 nm sigma of L and 4 nm of W for every device whatever its size, about 1.5% of drive
on each 0.13 um device, so wider stages do not help. Splitting the sample showed stage 1 at 0.5 ps,
stage 2 at 1.0 ps and the last two at 1.0 ps of skew sigma, with the cross-coupled keepers adding
little on their own. A larger last stage (1.5 times) made the slow corner worse (duty 27 to 59%),
and a run without the output keepers failed to converge in one sample of 20. The 2.5 times larger
stages of the extraction attempts are in the present circuit. Longer channels in the first two
stages or fewer stages are the next step. Both rows stay open.

### Thin-oxide overshoot at the enable and the NAND stack

On the whole circuit at fast and -20 C, before extraction, the node between the NAND's two NMOS went
to -0.115 V while the NAND output sat at vdd, 1.366 V across the upper NMOS, in every cell that the
32 to 0 and 63 to 0 steps disabled. The falling enable couples through the lower device's
gate-drain capacitance into the floating node while lo is low. The reduced circuit never shows it,
because its groups never disable. Swapping the stack (en on top) made it worse, 1.44 V. On the
drawn array the worst pair moved to the enable itself: 1.34 V at tt and 1.40 V at fast and 85 C
against vss. In an enabled cell the carrier-load node floats and rides the carrier through its
24 fF MIM, and the PMOS's gate-drain capacitance lifts the enable, which the kit's sg13g2_buf_1
holds only weakly. A stronger enable buffer or a clamp on the floating node is the next step. The
row over every thin-oxide device (stress_lv_all) stays open with its figure.

### Sweep cost

The top sweep segment (codes 56 to 63, tt, on the schematic before extraction) cost 20.2 CPU
minutes at the 5 ps step limit and reltol 1e-4. A 10 ps limit cost the same, because the decoder's
XSPICE devices force trtol to 1 for the whole run and that, not the limit, sets the step.
reltol 1.5e-4 to 3e-4 saved 19 to 24% but moved the phase by 0.1 to 0.44 deg. `xtrtol=7` saved 35%,
moved every top step by under 4% of its size (0.992 to 1.031), drain power by 0.15% and the AM-PM
spread over those codes by 0.007 deg, against a uniform 0.4 deg shift of the phase, which no sweep
figure uses. The sweep now runs with it, in four segments of 16 codes instead of eight of 8, which
saves 12 of 88 clocks of lead-in. The full bench kept its setting: 10 ps against 5 ps at fast and
-20 C changed nothing beyond 0.4 mV and saved 3.5%.

### Power-up with vdd first

The first power-up deck (benches/powerup.sp, since replaced by benches/powerup.py on the reduced
circuit with 100 ns ramps) ramped vdd at 0.5 ns and vdd_pa 10 ns later, with code 63 out of reset. At fast
vdd_pa rose by 6.5 mV while it was off, against 37 mV with ready forced high, where the pre-charge
PMOS fed 23 mA from vdd into the drains. The detector's 0.6 pF filter holds ready about 11 ns after
vdd_pa is up at fast, and 31 and 35 ns after the start at tt and slow, so the cells run without
pre-charge for that long after power-up. The bench's 2 ns vdd ramp rings to 1.57 V against the
2.5 nF of decoupling, which a real supply's ramp would not.

## A full-bench point timed out in CI

The first CI run on the drawn array lost the full bench's fast corner at -20 C: ngspice was stopped
after 30 minutes of wall time with nothing written, and every row of that point went unmeasured.
One point of the extracted array costs about 16 CPU minutes, but CI runs the seven points beside
twelve sweep segments and the other benches on 8 cores, so each point got about half a core. The
bench's limit was signoff's default of 30 minutes. The full and power-up benches now allow 75
minutes and the mismatch bench 45.

## Power-up deck probed schematic names

The power-up deck was written while the array was still a schematic, and it probed one cell's
pre-charge gate as v(xpa.xarray.xr0c0.pregp). On the extracted array that net is xr0c0_pregp, so
two of its measures found no vector in the CI run and signoff voided the run, although the lift it
printed (6.6 mV) was within its row. The deck now uses the drawn names, as the full bench does, and
gave 6.56 mV at fast on its own.

## Second round on the drawn array

The first CI run on the drawn array (commit 887f2d1) left the rows below open. This round went
after the ones that had no attempts yet, checked the reduced circuit against the whole one, and
cut the CI time.

### The reduced circuit against the whole one

`make agreement` runs the reduced circuit at the three locked corners. On the circuit of the CI run
it gave these figures, beside the full bench on the extracted array (tt from `signoff sim
signoff/polar_pa.toml full --corner tt` on the same circuit, slow and fast from the CI run):

| corner | output (dBm), reduced / whole | drain efficiency (%) | 63 to 32 phase step (deg) | cascode (V) | switch (V) |
|---|---|---|---|---|---|
| tt, 27 C | 14.18 / 14.43 | 35.0 / 37.8 | 0.05 / 4.41 | 2.54 / 2.60 | 1.213 / 1.244 |
| slow, -20 C | 13.11 / 13.60 | 33.3 / 38.6 | 2.76 / 6.01 | 2.31 / 2.46 | 1.163 / 1.183 |
| fast, 85 C | 14.43 / 14.61 | 31.5 / 32.6 | 1.60 / 3.89 | 2.68 / 2.67 | 1.259 / 1.270 |

The reduced circuit reads 0.2 to 0.5 dB and 1 to 5 points low, and its stresses are within
0.15 V. That is well outside the 0.1 dB, 0.06 V and 1 deg that it held before the array was
drawn. Two differences are known. It takes code 32 three clocks after a step from code 0, while
the full bench takes it half a clock after code 63, so its phase step is a settled figure and the
full bench's is not. And the drawn loads sit in it as lumps (2.1 pF on each drain bus, 1.5 pF on
each carrier line, behind the whole tree resistance), where the extraction spreads them along the
buses and trees. The reduced circuit stays a search tool, and every figure in the README comes from
the whole circuit. At back-off it did better: 17.4% at code 14 at fast against the sweep's 17.6%.
A corner table for the model must be checked against the sweep before the reduced circuit can
supply it.

### Back-off efficiency at the fast corner

The sweep on the drawn array gave 17.6% at code 14 at fast against the 18% row, and 20.2% and 20.3%
at tt and slow. Before extraction fast had 20.3% at code 12. The reduced circuit with ammeters in
series with the two groups' drains put the loss in the enabled cells: at code 14 they dissipate
29.5 mW at fast against 20.5 mW at tt, while the disabled cells take under 1 mW. The network's
tuning moves it most. Reduced circuit, drain efficiency in percent:

| network | fast, code 13 | fast, code 14 | slow, code 19 | slow, code 63 | fast, code 63 |
|---|---|---|---|---|---|
| 6.5 pF, 0.35 nH, half-winding 0.20 | 16.5 | 17.4 | 27.0 | 32.3 | 31.6 |
| 6.75 pF | 17.8 | 18.8 | 26.0 | 31.4 | 31.9 |
| 7.0 pF | 19.1 | 20.0 | 24.3 | 30.4 | 32.1 |
| 6.75 pF, half-winding 0.15 | 17.8 | 18.8 | 26.0 | 30.9 | 32.1 |
| 6.75 pF, half-winding 0.25 | 17.8 | 18.7 | 26.0 | 32.1 | 31.5 |
| 6.75 pF, 0.33 nH | 12.7 | 13.6 | 25.2 | 33.5 | 29.8 |
| 6.75 pF, 0.37 nH | 22.0 | 22.8 | 21.6 | 28.3 | 31.9 |

On the reduced circuit the network's tuning moves back-off efficiency from one corner to the other:
each 0.25 pF or 0.02 nH more gives the fast corner 1.3 to 4 points and takes about as much from the
slow one. The half-winding coupling hardly moves it. At fast the reduced circuit tracks the sweep
within 0.2 points, but at slow it reads 27.0% at code 19 where the sweep gave 20.3%, so the slow
corner's share can only be seen on the whole circuit.

1. Secondary MIM of 6.75 pF. The sweep on the whole circuit at fast gave 17.87% at code 13 (output
   14.68 dBm at code 63, so code 13 is now nearest 6 dB below it), AM-PM 2.38 deg and 63 rising
   steps. At slow it gave 20.40% at code 18 and 4.21 deg of AM-PM. The full bench at slow and
   85 C gave 12.54 dBm and 28.7%, against 12.49 dBm and 28.8%.
2. 7.0 pF. The reduced circuit expected slow to lose about 3 points, but the sweep on the whole
   circuit gave 19.25% at code 13 at fast and 20.76% at code 18 at slow, with AM-PM 1.22 and
   3.03 deg and 63 rising steps at both. The full bench gave 12.56 dBm and 28.4% at slow and
   85 C, and at fast and -20 C 15.56 dBm, 2.96 V of cascode stress and 1.278 V on the switch.
3. The pre-charge rail, tried on the reduced circuit before the second sweep. A 20 ohm feed (was
   10 ohm) or a 16 mA bleed (was 8 mA) lowered efficiency at both corners (fast code 13 17.4 and
   17.5%, slow code 63 30.1 and 29.9%), because the pre-charge returns its charge to the drains. A
   stronger pre-charge would raise the figure only by moving drain power onto vdd, which the
   efficiency from every supply would show, so we did not try it.

The circuit has 7.0 pF. The row is met at fast and slow on the sweep runs above
(`signoff sim signoff/polar_pa.toml sweep --corner fast` and `--corner slow`), and tt comes from the
CI run. The reduced circuit's slow figures went the wrong way here, which is one more reason to
confirm every network change on the sweep.

### Carrier buffer under mismatch, second round

The kit's mismatch library gives every device instance one draw of L (2 nm sigma) and W (4 nm
sigma) on its drawn size, shared by all its fingers and all its m, while the threshold and mobility
terms scale with 1/sqrt(m l w). A 2 nm longer channel costs a PMOS 2.1% of drive at L = 0.13 um,
1.4% at 0.15 um and 0.8% at 0.20 um, and an NMOS only 0.16%, so the L draw of the PMOS sets the
skew. A wider stage does nothing for its own L error. Splitting a device into separate instances
would lower the simulated sigma with no change on silicon, so we did not. At ss and -20 C the inner
nodes of the present chain stopped about 0.1 V short of vdd, and a node that does not settle moves
its mean with small drive differences, which the lines then show as duty error.

Three attempts, each with signoff's 20 fixed-seed samples at tt, slow and fast:

1. 0.2 um channels in stages 1 and 2 of all four chains, PMOS widened to keep their drive, output
   keepers removed. tt gave skew up to 4.12 ps and duty 33.6 to 53.9%, fast 3.79 ps and 39.9 to
   47.9%, and at slow the lines stayed near 0 V in every sample. Stage 1 could not drive the larger
   stage 2 within half a period.
2. Stages 1 and 2 twice their size and stage 3 1.5 times (5/2.2, 26.4/12 and 99/45 um), keepers
   kept. Skew up to 3.92, 4.80 and 3.04 ps and duty 48.2 to 53.1%, 47.6 to 57.2% and 48.3 to
   52.1% at tt, slow and fast, with the inner nodes now settling at slow. On the reduced circuit,
   though, drain efficiency at slow fell from 32.4 to 25.5% at -20 C and from 27.2 to 17.5% at
   85 C, and total power at tt reached 200.4 mW. With only the lop and lon chains resized it was
   26.9% and 20.5%. The faster carrier edges move against the pre-charge lines and the cells' own
   gate timing, and the cells then overlap.
3. Attempt 2 without the output keepers and with a 1.25 times larger last stage. Skew up to 5.00,
   5.37 and 4.27 ps and duty 49.4 to 54.3%, 49.8 to 59.5% and 48.4 to 52.4%. The keepers were
   pulling the lop and lon crossings together, and a larger driver does not replace them.

None is in the circuit. Both rows stay open with the first cut's figures. A chain that settles at
slow needs the pre-charge copy and the cells' gate timing moved with it, so it belongs with the
drawn tree's resistance and capacitance, which slow every edge at the cells.

### Unit-cell amplitude spread at slow

The mismatch bench gave 3.50% of amplitude sigma at slow against the 1% row, and 0.85% and 0.79% at
tt and fast, in the first CI run on the drawn array, and 3.93%, 0.92% and 0.84% on the present
circuit. We ran the same 40 seeds at slow with the mismatch confined to one group of the cell's
devices at a time (the other devices of the cell apart carried mm_ok=0), on the present circuit:

| devices with mismatch | amplitude sigma (%) | phase sigma (deg) |
|---|---|---|
| all | 3.70 | 1.42 |
| NAND, all four | 3.99 | 1.41 |
| NAND pull-ups | 3.17 | 1.02 |
| NAND stack | 1.75 | 0.38 |
| driver | 0.89 | 0.45 |
| switch and cascode | 0.71 | 0.49 |
| pre-charge and its delay copy | 0.07 | 0.05 |
| carrier-load PMOS | 0.00 | 0.00 |

The NAND sets the spread. At ss and -20 C its output barely completes each edge, so the kit's L draw
on its PMOS moves the driver's input and, through it, the switch gate. Three attempts on the
schematic cell, with the whole array's cells changed alike:

1. NAND at L = 0.2 um and 6 um wide: 11.1%. The larger gates load the carrier lines and the
   slower NAND completes even less of each edge.
2. The lo-gated pull-up 6 um wide (was 4 um): 3.07%, but the phase sigma rose to 3.2 deg.
3. Both pull-ups 3 um wide: 19.6%.

None is in the circuit, and none was drawn. The cell needs drive margin at slow before its own
sizes can set the spread, which again points at the drawn carrier tree.

### Enable lift on the drawn array

On the drawn array the largest thin-oxide voltage was 1.420 V at fast and -20 C, at the enable of a
cell that was already high when its neighbour rose at the 62 to 63 step. The extraction shows why.
The enable lines run side by side across the array, and en55 has 62 fF to en63 and 54 fF to en59,
against 7.6 fF to vss and 5.6 fF to lon. The rising neighbour lifts the held enable by capacitive
division, faster than the kit buffer can answer. Two further attempts, on the whole circuit at
fast and -20 C:

- sg13g2_buf_4 for every enable: 1.391 V (NAND output against its enable).
- sg13g2_buf_8: 1.345 V (carrier-load node against its enable), and in the circuit now (1.347 V
  with the 7.0 pF network). The enable of the aggressed cell still rose 0.12 V above vdd, so the
  buffer shortens the lift but does not lower its peak.

The row stays open at 1.347 V. The fix is in the layout: a vss track between neighbouring enable
lines, or wider spacing, would take the 60 fF between them down to a few fF.

### CI time

The CI run took 67 minutes, over the hour. These changes brought it under:

- The full and power-up benches now run with xtrtol=7, as the sweep does. At tt the full bench
  took a third less time and moved output by 0.005 dB, efficiency by 0.14 points, cascode stress
  by 6 mV and the 63 to 32 phase step by 0.05 deg. A 10 ps step limit on top of it cut another
  third of the time points but moved the phase step by 0.5 deg and cascode stress by 23 mV, so
  the limit stays at 5 ps.
- The sweep's top segment (codes 48 to 63, fast) at a 7.5 ps limit saved only 12% of its time,
  moved the phase by 0.8 deg and drain power by 0.7%, so the sweep also keeps 5 ps. It now runs in
  three segments instead of four, which saves 4 of 80 clocks a corner.
- The two sign-off configurations run side by side, because pa_array's DRC and LVS use one core
  each for most of their 8 minutes.
- signoff counts a command bench as one job, whatever it runs inside. With 8 job slots the first
  CI run of these changes started the sweep at tt beside the full bench's seven points, and the
  sweep's slow and fast corners only when those points ended, about 16 minutes in. That run was
  stopped at 37 minutes, when it was plain that it would end past the hour. Moving the sweep ahead
  of the full bench in the configuration did not change signoff's order, and that run was stopped
  after 10 minutes. With 12 job slots every long run starts at once, and `.ci/run` on a clean clone
  of 63e2c3a passed in 3250 s.

With three segments the first code of the last segment (43) read 0.5 deg off its neighbours at
fast, and its step 0.033 dB against 0.045 dB on either side, a remnant of the lead-in settling.
The AM-PM figure of that corner (1.22 deg) includes it, and every step still rises.

## The model, the decoder's bench and its flow

The model bench (benches/model.py) runs four parts at its corner: the block simulations that give
the model its parameters, the corner's table on the reduced circuit (codes 1 to 63, each from the
operating point for 1.5 clocks), one unit cell apart at 40 mismatch seeds, and codes 63, 52, 40,
32, 24, 16, 8 and 4 on the whole circuit with the drawn array through the decoder. The EVM then
comes from polar_pa/evm.py with the table, the worst of eight mismatch draws, the skew left after the
published alignment and the carrier-path noise. The figures below are from `signoff sim
signoff/polar_pa.toml model` at each corner on the circuit of this round, unless a line says
scratch. The CI run on 1c9208a gave the same figures, at 21.4, 21.3 and 23.5 CPU minutes.

| corner | EVM (dB) | lookup alone | R_u (ohm) | I_lim (mA) | drain C (pF) | load (ohm, deg) | network efficiency | skew (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40.1 | -40.5 | 108.6 | 2.27 | 3.47 | 97.3, 26.2 | 64.2% | -31 | 20.5 |
| slow | -40.7 | -41.9 | 128.1 | 1.45 | 3.49 | 107.2, 7.2 | 67.9% | -16 | 20.5 |
| fast | -40.1 | -40.4 | 105.4 | 2.99 | 3.46 | 82.5, 39.3 | 59.5% | -41 | 21.9 |

The lookup carries the EVM. Code 1 is 2.9 to 4.7% of full amplitude, so the steps at low codes stay
small, and unit mismatch and skew add well under 1 dB. The carrier-path noise, 0.24 to 0.39 mrad a
carrier edge from .noise of the first inverter at its trip point, adds nothing visible.

### Model against the extracted array

Three forms of the equations were tried against the eight codes.

1. The smaller of the switch law and the current limit, with R_p the magnitude of the drains' load
   (scratch, tt, eight codes in rising order at a 5 ps step limit): 1.4 to 3.1 dB above the
   extracted array, worst at code 24 beside the knee near code 21.
2. The load's angle in the delivered power, and the two laws joined as 1/V^2 = 1/V_sw^2 + 1/V_cl^2,
   which lies 3 dB under both at the knee (in the bench): 0.50 dB at tt (code 8), 0.77 dB at slow
   (codes 4 and 63, model high) and 0.73 dB at fast (code 8, model low). This form is kept.
3. The DC balance of ideal half sines solved with the cell's measured I-V curve, which needs no
   joining rule and gives half the k0 of the law above (scratch, tt): 1.4 to 2.3 dB above the
   extracted array. The equations leave out the drains' hard switching and the p/n overlap, and
   the doubled on-resistance of the law stands in for them.

The eight-code run itself moves by the order of the codes. At tt, codes 4, 8 and 16 read -1.15,
4.27 and 9.42 dBm in rising order and -0.47, 5.24 and 9.85 dBm in falling order, while codes 40 to
63 agree within 0.07 dB. The cause was not found in this round. The vcas and vpre rails settle in
about 3 and 1 ns, so they are not it. The bench runs the codes falling, because its first step
(0 to 63) then times the envelope exactly as the full bench timed the published alignment, and
it saves the lead-in clock. model_agreement stays open at 0.77 dB. A typical-corner copy of the row
(0.495 dB) is what the planted cascode fault is judged on.

The first cut of the bench timed the envelope on the step from code 0 to 4 at the start of a
rising sequence and read the amplitude 190 ps late at tt, against 30 ps early from the full bench.
A small step in the current-limited range reaches half its amplitude later than the 0 to 62 step
that the published alignment was timed on, so the falling sequence, whose first step is 0 to 63,
fixed it.

### The corner table against the sweep

Normalised to code 63, the reduced circuit's table at tt differs from the CI sweep of the whole
circuit by more than the 0.1 dB and 1 deg it should hold:

1. 1.5 clocks from the operating point: +0.72 dB and 18 deg at code 1, +0.74 dB at code 9,
   -0.27 dB at code 25, under 0.07 dB and 0.8 deg from code 41 up.
2. 1.0 clock: not settled. It sat 0.88 dB and 4.9 deg from the 1.5-clock table, because the
   carrier's start from the operating point rings vdd through the package's 1 nH.
3. 4.0 clocks at codes 1, 9, 25, 33 and 63 (scratch): +0.84 dB and 16 deg, +0.86, -0.25 and
   -0.13 dB, which is the 1.5-clock result again.

So the gap belongs to the reduced circuit (grouped schematic cells with lumped wire loads), not to
its settling. Its effect on the EVM is small: -40.52 dB with the reduced table against -40.80 dB
with the sweep's own table at tt (-41.53 and -40.53 dB at slow and fast). The table stays on the
reduced circuit, because a sweep inside the model bench would cost 90 CPU minutes a corner, and the
gap stands in the pending list.

### The planted circuit fault

Static slips hardly move the EVM, because the lookup is taken from the same faulty circuit. On the
reduced table at tt (scratch): a p-side cascode drawn 600 um wide lowered full-code output by
9.9 dB but made the table more linear; thin-oxide cascodes at L = 0.45 um raised code 1 to 14.9% of
full amplitude and the EVM to -34.3 dB, and at L = 0.13 um to -33.5 dB, both inside -28 dB. The
fault therefore aims at the agreement. With sg13_lv_nmos cascodes in the schematic and the drawn
array unchanged, the cell's block simulation gives R_u = 53 ohm and I_lim = 7.2 mA, and the model
reads 1.4 to 8.1 dB above the extracted array at tt.

### Unit mismatch inside the model bench

The 40-seed run now lives in the model bench, which prints unit_amplitude_sigma as before, and the
separate mismatch bench is gone. At 1.0 clock instead of 1.5 (scratch) the sigma read 0.87, 9.3
and 0.81% at tt, slow and fast against 0.92, 3.93 and 0.84%, so the slow corner had not settled
and the run keeps 1.5 clocks.

### CI time

The model bench costs about 21 CPU minutes a corner: 11 for the eight codes, 5 for the table and 6
for the mismatch seeds. Three corners and a rerun under the planted fault would have taken CI past
the hour, so:

- The eight-code run and the sweep use a 10 ps step limit. On the eight codes at tt it cut the
  time from 986 to 647 s and moved output by at most 0.08 dB against 5 ps (20 ps took 729 s;
  reltol 1e-3 took 933 s and changed nothing, because 73% of the steps sat at the limit). On the
  sweep (scratch at slow and fast, then the CI run at every corner) it cut the time points of a
  segment from 20,202 to 12,293 and left every step rising. The AM-PM spread moved from 3.03 to
  2.36 deg at slow, 1.22 to 0.88 deg at fast and 1.52 to 1.43 deg at tt. Back-off efficiency moved
  from 20.8 to 20.3% at slow and 19.3 to 19.5% at fast, and at tt the code nearest 6 dB back-off
  moved from 14 to 13, at 21.0% against 22.0%. Per code the phase moved by up to 2.1 deg and the
  amplitude by up to 0.23 dB, smoothly. Both rows keep more than 5.6 deg and 1.5 points of margin.
  The full bench keeps 5 ps, because its stress rows have less. The sweep's CPU time fell from 91,
  90 and 94 minutes to 75, 65 and 78.
- The planted fault is judged on the typical corner's copy of the agreement row, so it reruns the
  model bench once.

`.ci/run` on a clean clone of 1c9208a passed, with pa_array in SIGNOFF PASS and polar_pa in
SIGNOFF OPEN, but took 4057 s (68 minutes). polar_pa's checks ended 56 minutes in, and signoff then
ran the two faults for another 631 s, most of it the model bench under the cascode fault, which was
caught (model_agreement_typ 8.09 dB against 0.5 dB at tt). The cascode fault now runs only with
`signoff run --release` and stands in the pending list with that result. The model bench also runs
three parts at a time instead of six, so that it crowds the sweep's segments less at the start.
`.ci/run` on a clean clone of 46cd7b7 then passed in 3275 s (55 minutes) with the same figures.
After a refactor that put the envelope and carrier delay measurements of the full and model benches
into one function each (the figures of the CI run's raw files came out identical before and after),
`.ci/run` on 4a986f5 passed with the same figures again but took 3579 s, 21 s under the hour. The
simulations were the same, and the sweep's segments took 4 to 7% more CPU time than in the run
before, so CI has no margin, and the item stays open. The next cuts to try are four sweep segments,
which shorten the last segment that runs alone at the end, and fewer simultaneous processes.

`signoff run --only faults` on its own first runs every row clean, the sweep and the full bench
among them, so it costs as much as CI. It was started once to check the cascode fault and stopped
after two minutes, and the fault was checked by the CI run instead.

The EVM of one 300-symbol frame spread 2.3 dB over eight seeds at 8 dB back-off, set by the few
OFDM peaks that clip at code 63. Longer frames shrank it only slowly (0.79 dB at 1,600 symbols), so
the model swaps the frame's own clipping error for the mean of an ideal clipper over eight frames of
2,000 symbols, which brought the spread to 0.06 dB without moving the expected figure.

### Decoder bench and flow

The logic bench (benches/logic.py, testbenches in benches/logic) made 24,493 checks over every
ordered pair of codes and 4,000 random cycles with 96 resets, and 35 in the reset test from unknown
inputs: no failure and no unknown output, in about 1.5 CPU seconds. The planted input-rank reset
fault gave 190 failures and 63 unknown outputs. Icarus 13 reports $isunknown of a bit chosen by a
variable index as 1 even when the bit is 0, so the reset test compares each bit with x and z and
checks the word with $isunknown.

The stock OpenROAD flow (benches/flow.py, flow/) placed and routed therm_dec in a die of about
156 um square with 296 cells (69 flops, 21 clock buffers, 96 repair buffers) in about 3 CPU
minutes on two cores. The router ended with no violation after four passes, and the final database
holds no marker. The worst slack with a 5% derate was hold at both corners: 0.467 ns at slow (input
code[5] to its flop) and 0.192 ns at fast (a flop to en[32]); setup had 1.41 and 1.99 ns. The
platform has one extraction rules file, so both corners use nominal parasitics. The flow's
`make lvs` fails as installed and is not run. OpenROAD 26Q2 hands Tcl a handle, not a list, from
getAllMarkers of a marker category, so the marker count uses getMarkerCount.

## The drive path, the returns and the redrawn array

A review of the drawn array put most of the misses at ss, 1.14 V and 85 C on the path from lo_p to
the 126 switch gates, on the drawn drain loads and on benches that did not see them. This round
changed the benches first, then the drawing, then the network, and ran the pre-charge decision on
the result. Figures in this section are from `signoff sim` runs of the named bench at the named
corner, on the extracted array unless a line says schematic.

### Benches that read the wrong thing

- **Ground.** vss and the load returned to node 0 in every bench. vss now returns through 0.3 nH and
  0.02 ohm of bonds with 2 pF of pads, and the secondary's cold end and its MIM return on a port of
  their own, vss_rf, with bonds of their own. Without the pads the sweep's deck stopped at the reset
  edge at slow and 85 C ("timestep too small" on vdd). A scratch run with vss_rf tied to vss on the
  die put 119 mV at 2.44 GHz on the core's vss and 1.546 V across the first carrier inverter at
  fast and -20 C. With its own return the core's vss carries 0.8 mV. At slow and 85 C the returns
  moved output from 12.56 to 12.45 dBm, drain efficiency from 28.4 to 29.0% and the 63 to 32 phase
  step from 2.0 to 5.2 deg.
- **Carrier bench.** It loaded each line with 1.5 pF to ground and measured 2 to 4 ns after a cold
  start. It now drives the lines' extracted capacitance with its coupling (tools/carrier_lines.py
  writes it from the merged extraction, lop to prp being the largest part) behind the drawn trees'
  resistance, runs 20 ns, and measures skew and duty at the switch gates of two enabled cells that
  have their own mismatch draws. On the first drawing at tt this showed the systematic skew that
  the review expected on the lines (4.9 to 10.3 ps over 20 samples, from lon's extra 200 fF), and
  at the gates a duty of 56.5 to 62.8%, so each cell's two switches overlap. At slow 13 of 20
  samples had a gate that never crossed half the supply. A sample costs about half a CPU minute.
- **Power-up.** The bench printed no stress and ramped the supplies in 2 ns, which overshot vdd_pa
  to about 1.45 V. benches/powerup.py now ramps both supplies over 100 ns on the reduced circuit
  (the whole circuit would cost about an hour of CPU), prints cascode and thin-oxide peaks, and runs
  at fast at both temperature ends. 90 ns is the shortest ramp tried that keeps the one-cycle mean
  of vdd and vdd_pa at or under 1.26 V at both ends.
- **Back-off at ss and 85 C.** The locked slow corner is cold, and the sweep is the only bench that
  reads back-off efficiency. benches/backoff.py holds codes 18 to 21 for two clocks each on the
  whole circuit, with a project row at 18%. Codes that step down from 63 read about 3 points high
  while the vdd_pa feed rings, so the codes rise one at a time and code 63 comes last.
- **Full bench prints.** Switch-gate edges (10 to 90% of each gate's own swing) of a near and a far
  cell at codes 63 and 32, and the share of the period in which both gates stand above the switch's
  threshold (a diode-connected copy at 100 nA a square, 0.38 to 0.42 V over the corners). A
  half-supply level gives about half as much overlap on the same waveforms.
- **Carrier delay.** The network term took a small lead of rf_out as nearly a whole period, and the
  chain was timed from the first edge after the carrier starts. At ss and 85 C that chain lets the
  first input edge pass and answers the second, so the first-edge count read a period of delay
  that is not there: 902 ps against 492 ps in the CI run's full bench at that point, and the 929 ps
  that the datasheet once corrected by hand. The buffer and driver are now timed edge by edge in
  the code-63 window alone, each shorter than a period (the buffer is about 300 ps at ss and
  85 C), and the network term is wrapped into half a period either side of zero. A buffer longer
  than a period would alias, and the test that held it stays in as a listed miss. The decoder's
  co-simulation view takes its flop delays and edges from the Liberty of the nearest
  characterised corner, chosen by the corner's supply.

### The redrawn array

| figure, merged extraction | first drawing | redrawn |
|---|---|---|
| dp / dn wiring (pF) | 2.168 / 2.185 | 1.718 / 1.737 |
| dp to cascode sources / to vcas (fF) | 706 / 324 | 343 / 242 |
| largest enable-to-enable coupling (fF) | 62.2 | 4.0 |
| lop / lon to the enables (fF) | 49 / 301 | 42 / 45 |
| lop / lon tree (ohm) | 12.81 / 13.16 | 4.61 / 4.63 |
| lop / lon lines (pF) | 1.49 / 1.69 | 1.18 / 1.25 |
| cells whose devices differ in junction area | 40 of 128 cascode sides | 0 |
| area (um2) | 261,135 | 281,950 |

The cascode's metal3 plates now cover their own stripes only. The generator's full-length metal2
stripes were most of the drain-to-source coupling, so the cascode is generated without stripe vias
and gets its via1 by hand over half of each stripe. That took 0.45 pF off each drain, not the 1 pF
of the estimate: what remains is the cascode's own interlaced metal1 and the TopMetal1 strap (about
0.5 pF to vss). lon's extra load came from the enable's metal3 line 0.3 um beside lon in every cell,
not from the fan under its tree, and the lines are now ordered lop, prp, prn, lon with the enable in
the middle and a vss track beside every enable. The lop and lon trees are two half trees from
TopMetal2 risers, without the via stack and stub at the root, and meet 5 ohm but not 1 pF (lop
couples 361 fF to prp, in phase). The two drain leads have equal length. The merged extraction
sums junction areas over each device's fingers, and tests/test_extract.py holds every cell's
devices to equal areas.

Not done in the drawing: full-cell dummies (they need every dummy net on vss for LVS, and the
extraction shows no edge pattern), the NAND and driver against the switch (the carrier channel would
have to move below the PMOS rows, which moves the tree's metal5 band onto the vpre line), and the
fixed floorplan table in place of the procedures in layout/pa_array.tcl. They are on the pending
list.

With the network as fitted to the first drawing, the redrawn array gave less, not more: 12.44 dBm
and 27.7% at slow and 85 C, and 3.16 V of cascode stress at fast and -20 C (2.96 V before), because
the network was tuned by 2.17 pF drains.

### The drive options

benches/drive.py (`make drive-study`) runs the options side by side on the schematic cells, the
extracted lines and the drawn wires at the slow corner's hot end: code 63 and code 32, one cell
probed, the rest grouped. Its output reads about 0.7 dB under the whole circuit, so only the
differences count. On the redrawn lines with the refitted network (5.3 CPU minutes for the 20 runs;
the first drawing's lines gave the same order):

| option, slow 85 C | lop high (V) | gate rise / fall (ps) | overlap 63 / 32 (%) | output 63 (dBm) | drain efficiency 63 (%) | vdd (mW) |
|---|---|---|---|---|---|---|
| drawn trees, keepers at the trunk's outputs | 1.05 | 88 / 75 | 17.7 / 17.1 | 12.02 | 24.9 | 93.2 |
| trunk without output keepers | 1.04 | 88 / 75 | 13.9 / 9.0 | 11.94 | 25.4 | 90.5 |
| 5 ohm, 1 pF tree | 1.06 | 88 / 75 | 19.1 / 18.5 | 12.08 | 24.9 | 92.4 |
| 5 ohm, 1 pF tree, no output keepers | 1.05 | 88 / 75 | 16.1 / 11.9 | 12.03 | 25.2 | 89.8 |
| row buffer pair, 26.4/12 um | 1.10 | 91 / 82 | 43.2 / 48.4 | 12.08 | 19.9 | 97.7 |
| row buffer pair, 39.6/18 um | 1.12 | 90 / 77 | 37.4 / 37.0 | 12.16 | 21.6 | 102.3 |
| cell driver pull-down 9 um | 1.05 | 91 / 66 | 9.8 / 9.1 | 11.83 | 25.8 | 95.1 |
| 5 ohm tree and 9 um pull-down | 1.06 | 91 / 66 | 11.3 / 10.7 | 11.91 | 25.8 | 94.4 |
| switch 32 um | 1.05 | 96 / 81 | 18.5 / 18.5 | 12.16 | 24.5 | 97.1 |
| switch 32 um, 9 um pull-down | 1.05 | 99 / 70 | 9.9 / 9.8 | 11.98 | 25.6 | 99.0 |

The switch gates reach both rails at this corner with every option, so the review's picture of a
gate that never completes its edge holds at code 32 on the old bench's lumped load, not on the
drawn lines. The row buffers fed from the trunk add one inverting stage, which turns the trunk's
short high phase into a long one on both rows' lines, and the cells then overlap for 40 to 80% of
the period while vdd rises by 4 to 11 mW. A row buffer needs a duty-correcting stage to pay, and
we did not build one. The low-resistance tree gives 0.1 dB, and the overlap follows the cell's own
NAND and driver and the output keepers more than the lines. The drawn trees now meet 5 ohm, and the
trunk keeps its keepers, because without them the skew under mismatch grew in the earlier rounds
(5.0 to 5.4 ps).

### The network on the redrawn drains

The array bench (benches/array.sp, extracted array alone, lines driven through 20 ohm) was copied
into scratch decks that hold code 63 for about 4 ns and code 32 for about 4 ns, with the
transformer's parameters swept. Against the whole circuit it read within 0.05 dB at slow and 85 C,
so it was used to choose and the full bench to confirm. On the redrawn array at slow and 85 C:

| kh, c2 (pF), l2 (nH) | output 63 (dBm) | 63 to 32 step (deg) |
|---|---|---|
| 0.20, 7.0, 0.35 (first drawing's fit) | 12.46 | -7.9 |
| 0.20, 8.0, 0.35 | 12.78 | 0.7 |
| 0.30, 8.0, 0.35 | 12.96 | 3.3 |
| 0.35, 8.0, 0.35 | 12.90 | 5.2 |
| 0.40, 8.0, 0.35 | 12.74 | 7.2 |

(The first row is from the partly redrawn array, before the new trees.) l2 of 0.30 or 0.40 nH with
c2 set for the same resonance gave 0.2 to 0.5 dB less. At fast and -20 C, 0.30 and 8.0 pF gave
15.63 dBm and a 5.3 deg step. The full bench then read less than the scratch decks had promised,
because they drive the lines from 20 ohm sources instead of carrier_buf:

| full bench, redrawn array with the returns | output (dBm) | drain efficiency (%) | 63 to 32 step (deg) | cascode peak (V) |
|---|---|---|---|---|
| slow 85 C, kh 0.20, c2 8.0 pF | 12.43 | 26.8 | 1.8 | 2.06 |
| slow 85 C, kh 0.30, c2 8.0 pF | 12.70 | 27.4 | 0.9 | 2.14 |
| fast -20 C, kh 0.30, c2 8.0 pF | 15.57 | 37.7 | 0.4 | 3.26 |

The network in spice/pa_network.spice is kh 0.30 and c2 8.0 pF.

### The pre-charge, decided on the redrawn array

The full bench ran on the redrawn array with the refitted network and the new returns, with the
pre-charge held off (ready tied low in a copy of the top level, so the pre-charge lines sit high and
every pre-charge PMOS stays off), at fast at both temperature ends. The sequence holds both
full-scale steps, and the cascode figure is taken over every cell, the off cell at code 62 among
them.

| fast corner | cascode peak, with / without (V) | drain efficiency, with / without (%) | output without (dBm) |
|---|---|---|---|
| -20 C | 3.26 / 3.45 | 37.7 / 35.0 | 15.59 |
| 85 C | | 30.5 on the first drawing / 28.0 | 14.67 |

Without the lift the cascode reaches 3.45 V, over the 3.3 V aim though under the 3.6 V limit, and
drain efficiency at fast and 85 C falls under 30%. So the pre-charge stays, with its rail, its lines
and the delay copies. (On the first drawing the same run read 3.18 V, which is why the review asked
for the decision on the redrawn array.) Its bleed is not yet a clamp, and the row buffers whose
lines it would have taken its timing from were not built, so it keeps its own ready-gated lines from
carrier_buf.

### Output and efficiency at ss, 1.14 V and 85 C

Still open after this round, each attempt on the whole circuit with the extracted array:

| attempt | output (dBm) | drain efficiency (%) |
|---|---|---|
| first drawing, as landed | 12.56 | 28.4 |
| redrawn array, first network | 12.44 | 27.7 |
| redrawn array, returns, kh 0.20 and c2 8.0 pF | 12.43 | 26.8 |
| redrawn array, returns, kh 0.30 and c2 8.0 pF | 12.70 | 27.4 |

On the drive-options bench a 32 um switch (24 um today) added 0.14 dB at code 63 and cost 0.4
points, and a 9 um driver pull-down took the overlap from 18 to 10% and gave 0.9 points for 0.19 dB.
Neither is drawn. R_u at ss and 85 C is what is left: the cascode has about 0.3 V of overdrive at
1.14 V, and the next step is a wider cascode on the 0.45 pF that the redraw took off each drain, with
the network fitted again.

### Smaller failures of this round

- **Back-off bench out of its bracket.** The refitted network moved the code nearest 6 dB back-off
  at ss and 85 C from 20 to 22, outside the bench's codes 19 to 21, and the bench failed as it
  should, naming the codes it had run. It now runs codes 21 to 23 and reads 14.9% at code 22.
- **A planted layout fault lost its via.** Once each row line ended at its own leaf, the via of
  tests/faults/nand_on_lop.patch had nothing to land on. The patch now also carries the lop line
  across the n half of the cell, and signoff caught the fault again.
- **Scratch decks promised more than the whole circuit.** The array bench with 20 ohm line sources
  read 12.96 dBm at slow and 85 C for the chosen network, the full bench 12.70 dBm, so a choice made
  on the scratch decks is confirmed on the full bench before it is kept.
- **NAND size.** On scratch decks of the drive study, not kept (schematic cells, the first drawing's
  extracted lines scaled to a 5 ohm, 1 pF tree, code 63, slow corner at 85 C), NAND devices of 6 and 8 um against today's 4 um gave
  edges 5 ps faster and 2 to 3 points less overlap, but 0.07 and 0.20 dB less output and 4 to 7 mW
  more on vdd, because the wider NAND loads lop. The NAND stays at 4 um until it sits against the
  switch. The disabled cells' carrier load was not refitted: AM-PM is 3.67 deg at worst on the
  sweep, inside 8 deg though not the 4 deg target at slow.
- **Unit-cell spread.** With the redrawn lines and the new returns, the 40-seed spread at slow fell
  from 3.93 to 1.24% without a change to the cell, so the lines' edges, not the cell alone, set most
  of it.

### Carrier skew and duty at the switch gates

On the redrawn lines the carrier bench gives, over 20 samples at tt, 0.35 to 5.78 ps of skew at the
switch gates and a duty of 54.9 to 59.6% (first drawing 0.9 to 9.9 ps and 56.5 to 62.8%). The lines
themselves are now close to balanced. What remains is the cell's NAND and driver, which stretch the
high phase, so both switches of a cell conduct near each crossing. Both rows stay open.

### Thin-oxide peak at the carrier inputs

With lo_p and lo_n in the thin-oxide figure, the first stage of carrier_buf's ready-gated pre-charge
chain (rp1 and rn1 against vss) is the worst pair: 1.376 V at fast and -20 C and 1.312 V at tt. The
array's own worst is the disabled cells' carrier-load node against their enable, 1.35 V. The enable
shields took the enable-to-enable coupling from 62 to 4 fF but did not move that node. Both stay on
the pending list.

## Open

The output and drain efficiency at slow and 85 C, back-off efficiency at the same point, the
thin-oxide peak at carrier_buf's inputs and at the carrier-load node, the unit cell's amplitude
spread at slow, and the skew and duty at the switch gates stay open, each in signoff/pending with
its best figure and its attempts above. The redraw and the network refit moved the output at slow
and 85 C from 12.56 to 12.70 dBm, and the drive options that remain give 0.1 to 0.2 dB each. The
next step is R_u at ss and 85 C: a wider cascode on the drain capacitance that the redraw freed,
with a cell driver that ends the overlap of the two switches, and the network fitted once more.

The model's prediction misses the 0.5 dB agreement, now at tt too (0.68 dB with the refitted
network), and its corner table, from the reduced circuit, misses the 0.1 dB and 1 deg that it
should hold against the sweep at low codes. The model plan after the drawn array (review cases 31
to 35 and 41 to 45) is the work that addresses both, and it is not built yet.

## CI time after the redraw

`.ci/run` on a clean clone of 551da2f took 4237 s on 8 cores, against 3579 s on 4a986f5. The carrier
bench's 20 ns runs (about half a CPU minute a sample, 60 samples) and the back-off bench (12 CPU
minutes) added about 40 CPU minutes, and the power-up bench on the reduced circuit saved about 3.
With 12 job slots and the model's three parallel parts at each corner, the load stood near 20 for
most of the run, and each sweep segment took 66 minutes of wall time for about 28 CPU minutes. The
sweep is the longest path, so fewer slots, or the carrier samples after the sweep, are the next
things to try. It stays on the pending list.

## Total DC power once the supplies settle

The full bench read total DC power over clock 5 to 6, one clock after code 63 reached the enables
and three after code 62 did. vdd was still ringing then, with a period near 10 ns, from its 2 nF of
decoupling against the feed's 1 nH, and the feed's 0.1 ohm held both pins 7 to 10 mV under
1.20 V. Both made the figure look better than it is: 195.7 mW in that clock, against 203.1 mW with
the pins held at 1.20 V and the supplies settled (clock 7 to 8 of the power bench's first cut,
which the kept circuit reads within 0.01 mW of clock 8 to 9).

Two benches now read it settled. The power bench (benches/power.sp) holds both pins at 1.20 V,
enables code 63 from the first clock and reads clock 8 to 9, which opens 19.4 ns after the enables
rise. It runs at tt only, about 8 CPU minutes on the extracted array, and its project row
pdc_total_settled holds the figure to 200 mW. The full bench holds code 63 for seven clocks and reads
every full-code figure over clock 10 to 11, about 19.7 ns after the step. Its run grows from 34.4
to 50.8 ns, so each point costs about 19 CPU minutes in place of 13. Both post scripts fail when the
window opens less than 16 ns after the last enable step. A first cut held code 63 for six clocks
and read clock 9 to 10. At ss, 1.14 V and 85 C the decoder's flops and enable buffers are slowest,
and that window opened 15.92 ns after the step, so the post script refused it. One more clock of
hold gave the margin.

On the circuit of the time the full bench's settled figures (clock 9 to 10) were 199.4 mW and 35.8% drain
efficiency at tt, 30.7% at fast and 85 C, and 3.26 V of cascode stress at fast and -20 C (against
195.7 mW, 36.0%, 30.8% and 3.26 V in the old window). To find where vdd goes, we ran copies of the
power bench's deck with a 0 V source in each block's vdd. At tt, code 63, settled:

| block | vdd power (mW) |
|---|---|
| pa_array (NANDs, drivers, delay copies, carrier loads) | 64.7 |
| carrier_buf (lop, lon, prp and prn chains) | 37.8 |
| casc_bias (pre-charge rail: bleed and the cells' rail current) | 16.6 |
| decoupling and the decoder's enable buffers | 0.1 |

The rail sat at 1.062 V. Of its 13.8 mA, about 7.5 mA was the bleed (the rail's voltage over the
bleed resistor) and the rest the cells' pre-charge current. The bleed exists to keep the rail 80 mV under vdd when no cell draws, so that a disabled
cell's lifted source stays clear of the switch limit at fast. With a resistor feed that drop comes
from the feed resistance times the bleed, so the bleed can fall as the feed rises, and the rail
then sits lower at full code, where the cells' own current already pulls it down. The price is a
smaller lift at full code, which costs drain efficiency at tt and fast and adds cascode stress at
fast. At the slow corner the cells draw no rail current, so the rail, and every figure there,
stays where it was.

| attempt | feed, bleed | total at tt, pins at 1.20 V (mW) | drain efficiency at tt (%) | drain efficiency at fast, 85 C (%) | cascode at fast, -20 C (V) |
|---|---|---|---|---|---|
| circuit of the time | 10 ohm, 8 mA | 203.1 | 37.47 | 30.70 | 3.261 |
| 1 | 15 ohm, 5.4 mA | 199.6 | 37.35 | not run | not run |
| 2, kept | 20 ohm, 4 mA | 197.7 | 37.25 | 30.38 | 3.294 |
| 3 | 30 ohm, 2.7 mA | 195.6 | 37.08 | not run | not run |

The first was too close to the limit, and the third would have cost drain efficiency at fast and
85 C, which has 0.7 points of margin, roughly twice what the second costs. Removing carrier_buf's
cross-coupled output keepers, tried only to size their share, saved 2.8 mW, but the keepers hold
the two carrier phases together and were left in. The attempts' tt figures come from the power
bench's deck run directly in ngspice with the changed resistors and the ammeters, and the fast
figures from the full bench's deck (clock 9 to 10) run the same way. The kept circuit was then run through
`signoff sim`: the power bench gave 197.64 mW at tt (vdd 113.3 mW, vdd_pa 84.4 mW), the full bench
(clock 9 to 10) 194.1 mW, 14.68 dBm and 35.6% drain efficiency at tt, and the back-off bench 14.93% at code 22 at
ss, 1.14 V and 85 C (14.90% before). With the final window (clock 10 to 11) the full bench gave
194.3 mW, 14.68 dBm and 35.6% at tt, 30.37% drain efficiency at fast and 85 C, and 12.73 dBm and
27.39% at ss, 1.14 V and 85 C, where the circuit of the time read 12.73 dBm and 27.38% in the same
window.

`.ci/run` on a clean clone of 0468ea2 passed in 3905 s and gave the same figures: 197.64 mW from the
power bench and 194.3 mW from the full bench at tt, 30.37% drain efficiency at fast and 85 C, and
12.73 dBm and 27.39% at ss, 1.14 V and 85 C. The model's agreement at slow read 1.407 dB (1.41 dB
before), the back-off bench 14.93% (14.90%), and the sweep's back-off efficiency at fast 19.24%
(19.3%). The thin-oxide figure at tt and 27 C fell to 1.320 V, under the row's 1.32 V, but tt at
-20 C still reads 1.325 V.
