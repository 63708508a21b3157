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
       12.4 to 13.2 ohm), and the top level places them between the extracted array and the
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
     - The rail is fed through 10 ohm and has a fixed bleed of about 8 mA, so it sits at least 80 mV under vdd at
       every code. The array is drawn and extracted, and the full bench runs on it.
     - ``full`` on the extracted array (stress_lv, stress_lv_all).
   * - 21
     - Power-up with vdd before vdd_pa. vcas turns every cascode on, and the pre-charge PMOS
       would feed vdd_pa from vdd.
     - medium
     - A detector in casc_bias (a divider of vdd_pa into two inverters) holds the pre-charge
       lines high, and so every pre-charge PMOS off, until the drain supply is up.
     - ``powerup`` at fast (vdd_pa_lift_v).
