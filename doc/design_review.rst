Design review of polar_pa
=========================

The plan was broken on paper before any circuit was drawn, by reviewers who saw only the
specification and the plan. Nine faults came out of the first pass and three cases out of a
second reading. The tables below keep each one with the run that now covers it. A run named
here is a bench of ``signoff/polar_pa.toml``, and its latest figures are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cascode headroom at ss, 1.14 V, -20 C. Sized for 200 ohm at tt, R_u reaches 340 to
       380 ohm there, full-code output falls to about 12.9 dBm and AM-PM to 9 to 10 deg.
     - high
     - R_u is sized at the slow corner. The cascode is 60 um at L = 0.45 um and the switch
       16 um, which gives 159 ohm at ss -20 C, 204 ohm at ss 85 C and 131 ohm at tt in a DC
       run of one cell side (a scratch deck, not kept).
     - ``full`` at every corner and both temperature ends (pout_full, de_full); ``sweep`` at
       every corner (ampm, function).
   * - 2
     - Even mode. With a fixed half-winding coupling the even-mode resonance wanders and the
       drains lift off before each edge.
     - high
     - The even-mode inductance is a parameter of pa_xfmr, set on the transistor array
       (half-winding coupling 0.12). The drain waveform at full code is plotted in the
       datasheet.
     - ``full`` (pout_dbm, de_pct); drain plot ``doc/drain_full_code.png`` from the ``full``
       run at tt.
   * - 3
     - Sweep segments started from reset with no lead-in and ended on their last edge, so
       the last code never reached the cells and four boundaries read as falls.
     - high
     - Each segment holds the code before its first for two clocks and runs one clock past
       its last. Codes change on the falling clk edge. reltol is 1e-4.
     - ``sweep`` (function_typ, function); ``tests/test_benches.py`` checks the schedule.
   * - 4
     - Switch voltage at ff. The NAND edge kicks the switch gate through the driver, and
       vdd rings after the 0 to 62 step.
     - medium
     - Each NAND device is at most a third of the matching driver device, vdd carries
       400 pF, and the benches feed the supplies through 1 nH and 0.1 ohm.
     - ``full`` at every corner and both temperature ends (stress_lv).
   * - 5
     - Cascode voltage at ff, -20 C. Bounce on vdd_pa after the 0 to 62 step adds to a
       drain peak already near 3.7 V.
     - medium
     - 147 pF of centre-tap decoupling, 110 pF of it damped by 3 ohm of rsil. The
       supplies are fed through 1 nH and 0.1 ohm.
     - ``full`` at every corner and both temperature ends (stress_hv).
   * - 6
     - Output budget landed on 14.0 dBm and left out the coil DC drop, the top of the drain
       capacitance range and ss at 85 C.
     - high
     - Secondary tuning with L2 = 0.57 nH, and the budget carried to ss at 85 C.
     - ``full`` at every corner and both temperature ends (pout_full_typ, pout_full).
   * - 7
     - CI time. Faults that rerun a long model bench at three corners push CI past its
       aim.
     - medium
     - Segments and codes run side by side, and circuit faults aim at short rows.
     - CI wall time in the README. The two array faults aim at the array's own row
       (array_pout, about 2 CPU minutes a corner). The model's fault is judged on the typical
       corner's copy of model_agreement and runs only with ``signoff run --release``, because its
       rerun of the model bench after every other check took CI to 68 minutes; it is in the
       pending list. The sweep and the model's eight codes run at a 10 ps step limit.
   * - 8
     - Sweep cost over the default run limit.
     - medium
     - Segments side by side, now three of 21 and 22 codes with xtrtol = 7, and minutes = 100
       on the sweep.
     - ``sweep`` run times in the CI log and the README.
   * - 9
     - AM-PM margin at slow against 8 deg.
     - medium
     - AM-PM is budgeted at slow, the drain wires stay small, and the switch takes the
       extra width.
     - ``sweep`` at slow (ampm); ``full`` at both temperature ends (ampm_32_63).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Capacitance-only extraction leaves out the wiring loss that the output budget counts.
       At code 63 a cell side is only about 2 ohm, so 0.5 ohm of bus and ground grid costs
       about 0.15 dB and flatters efficiency.
     - medium
     - tools/pa_wires.py writes the series resistance of dp, dn, vss and the four carrier
       trees from the drawn widths, lengths and vias into spice/pa_array_wires.spice as kit
       Rparasitic elements (drain buses 0.37 and 0.32 ohm, ground 0.18 ohm, carrier trees
       12.4 to 13.2 ohm on the first drawing, 4.6 ohm for lop and lon on the redrawn one), and the top level places them between the extracted array and the
       rest.
     - ``full`` and ``sweep`` on the extracted array; ``make`` rebuilds the wire file from the
       drawing and compares it.
   * - 11
     - AM-PM at ss and 85 C, where the sweep does not run. R_u near 220 ohm there scales the
       7 deg of the cold corner to about 8.6 deg.
     - high
     - ``full`` holds code 32 after code 63 and prints the phase step between them, and a
       project row holds it to 8 deg at both temperature ends of every corner.
     - ``full`` (row ampm_32_63).
   * - 12
     - The delay from amplitude code to envelope was not defined for the user nor measured,
       and the decoder view had no flop delay. A wrong guess of one clock costs about 2 dB of
       EVM margin.
     - medium
     - The enables change on the rising clk edge one clock after the edge that samples the
       code, and the decoder view carries the kit flop's clock-to-Q. ``full`` measures the
       envelope delay from that edge and the carrier delay from lo_p to rf_out at each
       corner, and the model bench measures both again at its own corner and applies what is
       left after the published 3.58 ns to the EVM.
     - ``full`` (envelope_delay_ps, carrier_delay_ps) and ``model`` (skew_ps, evm_db).

Review of the revision
----------------------

The revision after the first transistor cut added a carrier load on disabled cells and a
cascode-source pre-charge. It was broken on paper twice more, first the revision as a whole
(cases 13 to 17) and then its pre-charge set (cases 18 to 21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Off cells at codes 35 to 62. A pre-charge in enabled cells alone leaves a disabled
       cell's source at vcas - Vth, and the off cell at code 62 would carry the whole drain
       peak.
     - high
     - The pre-charge is timed by its own carrier line and does not depend on en, so every
       cell's source is lifted, the spare and the off cell at code 62 included.
     - ``full`` at every corner and both temperature ends (stress_hv, taken over every
       cascode of the 64 cells, through the 0 to 62 step).
   * - 14
     - vdd ring. With a pre-charge the vdd current steps by about 60 mA, and 400 pF through
       1 nH rings by 35 mV, enough to put a switch gate at 1.32 V at fast.
     - high
     - 2 nF of thin-oxide MOS capacitance behind 0.4 ohm beside 147 pF of MIM
       (spice/pa_decap.spice).
     - ``full`` at every corner and both temperature ends (stress_lv and stress_lv_all over
       the whole sequence, after every step).
   * - 15
     - The lifted source charge returns to the drain every cycle, about 20% of the drain
       current, so drain efficiency alone flatters the design.
     - medium
     - The rail current and its charge per carrier cycle are printed, and so is the
       efficiency from every supply beside the drain efficiency.
     - ``full`` (precharge_ma, precharge_fc, de_all_pct beside de_pct). The datasheet gives
       both efficiencies.
   * - 16
     - The plan fixed the even mode near 4.88 GHz, but the couplings in use put it at 3.5 to
       4.5 GHz.
     - medium
     - The half-winding coupling was chosen on the transistor array for output, stress and
       efficiency together (0.20). With the drawn drain buses the network was refitted once
       (0.35 nH secondary, 6.5 pF, then 7.0 pF for back-off efficiency at fast), which puts
       the even mode near 3.9 GHz. Both are recorded in
       the datasheet and fixed for the drawn array.
     - ``full`` at every corner (pout_full, stress_hv, de_full); the drain plot in the
       datasheet.
   * - 17
     - CI time. About 30% more transistors and extraction bring CI toward 45 to 50 minutes.
     - medium
     - CI time is held under an hour and reported per bench. The sweep's step limit and
       reltol were compared against cheaper settings on its smallest steps before anything
       was cut. The full and power-up benches run at xtrtol = 7 like the sweep, the sweep in
       three segments, and the two sign-off configurations side by side.
     - CI wall time and each bench's CPU time in the README; the comparison in the design
       notes.
   * - 18
     - The cancelling capacitors carry the source's swing into small logic nodes, and the
       quoted lv figure covered the switch alone.
     - high
     - The cancelling capacitors were left out. The rail's bleed keeps a disabled source at
       least 80 mV under vdd, so the switch stays under the limit without them. A project row
       holds every thin-oxide device to 1.32 V. On the drawn array it is missed by the NAND's
       stack node and by the enable, which the floating carrier-load node couples above vdd,
       and it stands in the pending list.
     - ``full`` at every corner and both temperature ends (stress_lv_all).
   * - 19
     - The full bench never stepped straight from 63 to 0 or from 0 to 63, the largest vdd
       current steps.
     - high
     - The sequence is now reset, 0, 62, 63, 32, 0, 63, 0, and vdd is decoupled as in case 14.
     - ``full`` at every corner and both temperature ends (stress_lv, stress_lv_all).
   * - 20
     - Extraction adds drain-to-source coupling that lifts the pre-charged source, and uses
       up the lv margin.
     - high
     - The rail is fed through 20 ohm and has a fixed bleed of about 4 mA, so it sits at least 80 mV under vdd at
       every code. The array is drawn and extracted, and the full bench runs on it.
     - ``full`` on the extracted array (stress_lv, stress_lv_all).
   * - 21
     - Power-up with vdd before vdd_pa. vcas turns every cascode on, and the pre-charge PMOS
       would feed vdd_pa from vdd.
     - medium
     - A detector in casc_bias (a divider of vdd_pa into two inverters) holds the pre-charge
       lines high, and so every pre-charge PMOS off, until the drain supply is up.
     - ``powerup`` at fast (vdd_pa_lift_v).

Review of the drawn array
-------------------------

The landed design was read as a whole (netlists, layout script, merged extraction, benches and the
model) with hand calculation and small linear models. Cases 22 to 30 concern the drawn array and
its benches, cases 31 to 35 the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 22
     - Drive at ss, 1.14 V, 85 C. lop carried 2.8 pF behind about 35 ohm (22 ohm of a last stage
       fighting its keepers, 12.8 ohm of tree), and the cells' switches overlapped: 12.56 dBm
       and 28.4%.
     - high
     - The lop and lon trees are redrawn as two half trees from TopMetal2 risers (4.6 ohm, 1.2 pF a
       line). benches/drive.py set the options side by side on the drawn lines: a keeper-free
       trunk, a 5 ohm tree and row buffers each moved the output by 0.1 dB or less, and a row
       buffer fed from the trunk raised the overlap to 40 to 80%, so none was built. The NAND
       and driver are not yet placed against the switch. The row is still missed (pending
       list).
     - ``full`` at slow 85 C (pout_full, de_full), with the switch-gate edges and overlap printed at
       codes 63 and 32; ``make drive-study``.
   * - 23
     - Power. The pre-charge costs about 42 mW of the 117 mW on vdd, and its rail current is 0 mA at
       slow. Total DC power at tt sat at 194.5 mW.
     - high
     - Decided by case 36: the pre-charge stays. The bleed is not yet a clamp (pending list).
     - ``full`` at tt (pdc_total_typ, de_all_pct).
   * - 24
     - Back-off efficiency at ss, 1.14 V, 85 C was never judged, because the locked slow corner is
       cold.
     - high
     - benches/backoff.py holds codes 18 to 21 for two clocks each on the whole circuit at that
       point, with a project row at 18%. It is missed (pending list).
     - ``backoff`` (de_backoff_slow_hot).
   * - 25
     - Carrier bench. Each line was loaded with 1.5 pF to ground and measured after a cold start, so
       lop's coupling to prp and lon's extra 250 fF were unseen.
     - medium
     - The bench drives the extracted lines with their coupling (tools/carrier_lines.py), runs 20 ns
       and measures at the switch gates of two cells. The enable line beside lon was moved,
       and lon now carries 68 fF more than lop.
     - ``carrier`` at every corner, 20 samples (carrier_skew, carrier_duty).
   * - 26
     - Ideal ground. vss and the load returned to node 0 in every bench.
     - medium
     - vss returns through 0.3 nH and 0.02 ohm of bonds with 2 pF of pads in every whole-circuit
       bench, and the secondary through its own (case 38).
     - ``full`` at fast -20 C (stress_lv_all, stress_hv); tests of the generated decks.
   * - 27
     - Power-up. The bench printed no stress, ran at fast 85 C only, and its 2 ns ramp overshot
       vdd_pa.
     - medium
     - benches/powerup.py ramps both supplies over 100 ns on the reduced circuit at fast at both
       temperature ends and prints cascode and thin-oxide peaks. The datasheet states a ramp
       of at least 90 ns.
     - ``powerup`` (powerup_lift and its printed peaks).
   * - 28
     - Drawn loads. The cascode's metal3 plates faced each other and the vcas line sat 0.3 um from
       the drain plate, and neighbouring enables coupled 60 fF.
     - high
     - Plates over their own stripes and the drain band 0.9 um from vcas: 2.17 to 1.72 pF a drain. A
       vss track beside every enable: 62 to 4 fF. The thin-oxide row is still missed, now at
       the carrier inputs and the carrier-load node (pending list).
     - Extraction figures in the design notes; ``full`` at fast -20 C (stress_lv_all).
   * - 29
     - Merged extraction. Identical cells carried different junction areas.
     - medium
     - tools/pa_extract.py sums the areas over each device's fingers.
     - tests/test_extract.py on the merged netlist that CI builds.
   * - 30
     - Carrier delay. A small lead of rf_out read as nearly a period, the first edge was taken at
       code 0, and the flops had typical delays at every corner.
     - medium
     - The network term is wrapped into half a period either side of zero, the buffer and driver are
       timed in the code-63 window, and the decoder view takes each corner's flop delays.
     - tests/test_measure.py (a small lead and lag, a buffer longer than a period); ``full`` at slow
       85 C (carrier_delay_ps).
   * - 31
     - Model agreement. The eight-code run reads 1.0 to 1.5 ns after the cells switch while the
       network settles with a 0.9 ns time constant.
     - high
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 32
     - Envelope memory. The same 0.9 ns is real memory at 305 MS/s, which the EVM model treats as a
       pure delay.
     - medium
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 33
     - Model parameters. R_u and I_lim come from a DC sweep with the gate fully on, and the factor 2
       in k0 is fitted.
     - medium
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 34
     - EVM table. The table comes from the reduced circuit, which differs from the whole circuit by
       up to 0.8 dB at tt and 3.1 dB at slow.
     - high
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 35
     - Timing and tests. The phase-after-amplitude rule is unstated, and the block conversions, the
       agreement window, the clipping level and the worst-of-eight pick have no tight tests.
     - medium
     - Not yet built.
     - Not yet covered; on the pending list.

Review of the revision after the drawn array
--------------------------------------------

The revision that followed (a carrier regenerated in each row, a return of its own for the
secondary, the pre-charge decided on the redrawn array) was broken on paper once more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 36
     - The pre-charge judged on the first drawing. The redraw takes drain capacitance off and the
       stronger drive adds swing, so a pass at 3.3 V there could be 3.5 to 3.7 V on the
       redrawn array.
     - high
     - The run was made on the redrawn array with the refitted network and the new returns, pre-
       charge held off (ready tied low in a copy), at fast at both temperature ends: 3.45 V
       of cascode drain-source at -20 C against 3.26 V with it, and 28.0% drain efficiency at
       85 C. Over the 3.3 V aim, so the pre-charge stays. Row buffers were not built (case
       22).
     - ``full`` at fast -20 C and 85 C (stress_hv, de_full); the runs in the design notes.
   * - 37
     - Row buffers worsen skew, since each uncoupled stage adds its own L draw.
     - medium
     - No row buffers were built. The trunk keeps its cross-coupled output keepers.
     - ``carrier`` at every corner, 20 samples (carrier_skew).
   * - 38
     - vss carries the load current. With one ground, 15.56 dBm puts about 170 mV at 2.44 GHz on the
       core's vss.
     - medium
     - The secondary and its MIM return on vss_rf with bonds of their own: 0.8 mV on the core's vss,
       against 119 mV with one return in a scratch run. The carrier inputs join the thin-
       oxide figure.
     - ``full`` at fast -20 C (stress_lv_all, which now counts carrier_buf's input devices).
   * - 39
     - A pre-charge timed from row lines would switch at power-up, since those lines have no ready
       input.
     - medium
     - Not applicable while the pre-charge keeps its own ready-gated lines from carrier_buf.
     - ``powerup`` (powerup_lift).
   * - 40
     - Budgets. 20% from every supply at 14.5 dBm needs at most 141 mW, and the long power-up and
       carrier benches would cost an hour of CPU each.
     - medium
     - The power-up ramp runs on the reduced circuit and the carrier bench over grouped cells and
       two cells apart (about half a CPU minute a sample). The power targets are not met
       (pending list).
     - ``full`` at tt (pdc_total_typ, de_all_pct); CPU times in the README.

Review of the model plan
------------------------

The model part of the same revision, in which the model bench takes over the code sweep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 41
     - Agreement read from a rising one-code-a-clock sweep is biased low by about r/N.
     - high
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 42
     - Lookup and transmitter from the same run invert exactly. Partly wrong: the law then feeds no
       EVM figure.
     - medium
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 43
     - The memory term and the skew lose their only large step in the sweep.
     - high
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 44
     - The planted cascode fault's short row has no reference.
     - high
     - Not yet built.
     - Not yet covered; on the pending list.
   * - 45
     - Cost. The merged model bench saves nothing and inherits too short a time limit.
     - medium
     - Not yet built.
     - Not yet covered; on the pending list.

Faults found in the landed design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 46
     - The LO stopped between bursts with a code still enabled leaves one switch of each enabled
       cell on across the primary, and the stopped clk keeps the code.
     - medium
     - The datasheet says to reset or send code 0 first.
     - Documents alone, no run.
   * - 47
     - With code 63 held and both pins at 1.20 V, total DC power at tt settled at 203.1 mW.
     - low
     - Pre-charge rail through 20 ohm with a 4 mA bleed. The full bench reads settled power.
     - ``power`` at tt, ``full``.
