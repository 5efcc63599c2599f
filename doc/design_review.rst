SPALS design review
===================

The plan was reviewed twice before and during the first cut. Each finding below names the failing case, its severity, the fix carried by the design and the test or run that covers it. Where nothing covers a finding yet, the row says so and why.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The interlock sensed the output gates, so each make edge waited for the other path's gate and a sense stage: about 2.2 ns at ss_hot against the 2.0 ns row.
     - blocks the delay row
     - Both bbm gates take x1 and xb2 from the core's latch copies. Turn-off is launched by its own half, turn-on by the other half.
     - ``chain`` at every corner (tpd_ns, dead_time_ps, crowbar_pct), rows delay, dead_time and crowbar
   * - R2
     - Stage delays were budgeted below one FO4 and scaled too little to ss_hot, so the old plan gave 2.05 to 2.3 ns there.
     - blocks the delay row
     - At most three sg13_hv stages from a latch node to an output gate (x to x1 to the NOR, xb to xb1 to xb2 to the NAND), fanout about 3.
     - ``chain`` segment delays at tt, ss_hot and sf_cold, in the design notes
   * - R3
     - An assist gated by its own node's copy could turn on at sf_cold before the opposite node had risen and fight a pull-down with 0.24 V of overdrive.
     - degrades margin
     - Each assist pair is gated by the opposite node and that node's third inverted copy only.
     - ``chain`` at sf_cold and fs_hot and the 30-sample mismatch run; the planted fault that gates an assist from its own node is not built yet
   * - R4
     - a and ab came one inverter apart, so one latch half always started 55 to 95 ps late.
     - degrades margin
     - a passes an always-on transmission gate and one inverter, ab two inverters, so both are two stages deep.
     - ``chain`` prints skew_ps (28 ps at tt, 37 ps at ss_hot against a 20 ps budget); duty row at every corner
   * - R5
     - Gate senses at 0.2 and 0.8 VDDH cannot be built at 3.0 V and report "off" with about 1 mA still flowing.
     - degrades margin
     - No gate sensing (removed with R1).
     - dead_time and crowbar rows in ``chain``
   * - R6
     - The 1.1 us testmode run ended before DONE, so count_error could not be formed.
     - blocks the count row
     - One settle cycle, eight window cycles, DONE one cycle after the window, and the bench runs until DONE.
     - ``testmode`` at every corner
   * - R7
     - CI would have taken about 45 minutes on eight cores.
     - misses the CI aim
     - Chain runs of five cycles, testmode never used by a fault, a CPU table.
     - CI time printed by ``.ci/run``
   * - R8
     - With VDDL at 0 and VDDH ramping, the latch settled by mismatch and about half of power-ups drove OUT high.
     - hazard outside the rows
     - A detector on VDDH holds xb low through a static pull-down whenever VDDL is absent; a dummy loads x alike.
     - ``powerup`` rows powerup_out and powerup_gates
   * - R9
     - sg13_hv is rated for 3.3 V on the gate only at L of 0.6 um (n) and 0.5 um (p), and 7 mA left a thin fall-time margin.
     - reliability risk
     - Output pair 80 um at 0.6 um and 186 um at 0.5 um.
     - rise_time and fall_time rows at ss_hot and fs_hot; the fall at ss_hot (0.468 ns) moves 0.8 × 2 pF × 3.0 V at 10.3 mA on average
   * - R10
     - The pull-down Cgd sees a Miller factor of 1 + VDDH/VDDL, up to 4.3, and its displacement current could sag a and ab.
     - degrades margin
     - inbuf tapered on Cgs + Cgb + (1 + VDDH/VDDL)·Cgd, and the latch is always benched from the real inbuf.
     - ``chain`` prints sag_mv (10.2 mV at sf_cold against 20 mV budgeted)

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan named no inversion in the loop beyond the select's own, so with OUT following IN the ring latched, and the easy repair (a non-inverting select) would ship a macro that turns the power device on when IN is low. No row compared the level of OUT with IN.
     - wrong product polarity
     - OUT follows IN. The testgate inverts the loop once more (loopinv) ahead of the select, in the loop path only.
     - swing_pct in ``chain`` counts OUT against the rail that IN asks for, so an inverted OUT reads near 0%; rows function_tt and function; ``testmode`` shows the ring running
   * - S2
     - Nothing cleared the counter between counts while loop_clk was stopped, so a second count without RST_N could report the previous result, and a count aborted inside the window left the window synchroniser high.
     - test escape
     - TEST_EN low clears the counter, both synchronisers, the sequencer and DONE asynchronously. COUNT is read before TEST_EN falls.
     - the counter bench (repeated, aborted, dead-loop and reset-during-count cases) in the Python tests; the ``logic`` bench around the model is not built yet
   * - S3
     - Dead time and crowbar charge had no limit, and the only row that reacts (power, at tt) leaves room for 60% of the load charge as shoot-through.
     - hazard outside the rows
     - Project rows dead_time (at least 50 ps) and crowbar (under 5%), for both OUT edges, at every corner and across the mismatch run.
     - rows dead_time, dead_time_mismatch, crowbar and crowbar_mismatch; dead time is still short at tt, sf_cold and ff_hot and is listed as pending
   * - S4
     - With VDDL at 0 both latch nodes can float high, both output devices are then off and OUT floats; a 1 us ramp into 2 pF hides it.
     - hazard outside the rows
     - xb is held low by a static pull-down from the VDDH detector whenever VDDL is absent, so ng and pg are both high and OUT is driven low.
     - ``powerup`` requires ng and pg high after the ramp (powerup_gates) and after VDDL is lost with OUT high (vddl_loss_gates, vddl_loss_out)
