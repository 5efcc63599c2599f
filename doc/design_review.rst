SPALS design review
===================

The plan was reviewed before any design work, and the design again on its first cut, on the revised plan, on the built macro, on the plan that followed it, and on the pulse repair and the logic's power-down. Each finding below names the failing case, its severity, the fix carried by the design and the test or run that covers it. Where nothing covers a finding yet, the row says so and why.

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
     - Both bbm gates take x1 and xb2 from the core's latch copies. Turn-off is launched by its own half, turn-on by the other half. The second cut senses pg again, for ng's turn-on only (R16); the delay row still holds with 0.25 ns to spare at ss_hot on the extracted core.
     - ``chain`` at every corner (tpd_ns, dead_time_ps, crowbar_pct), rows delay, dead_time and crowbar
   * - R2
     - Stage delays were budgeted below one FO4 and scaled too little to ss_hot, so the old plan gave 2.05 to 2.3 ns there.
     - blocks the delay row
     - At most three sg13_hv stages from a latch node to an output gate, fanout about 3. The second cut keeps this for every turn-off and for pg's turn-on; ng's turn-on also waits for pg through the R16 interlock, five stages from xb, and the ss_hot delay carries it.
     - ``chain`` segment delays at tt, ss_hot and sf_cold, in the design notes
   * - R3
     - An assist gated by its own node's copy could turn on at sf_cold before the opposite node had risen and fight a pull-down with 0.24 V of overdrive.
     - degrades margin
     - Each assist pair is gated by the opposite node and that node's third inverted copy only.
     - ``chain`` at sf_cold and fs_hot and the 30-sample mismatch run; the planted fault ``tests/faults/assist_own_node.patch`` gates the x assist from x3 and fails the row function at every corner
   * - R4
     - a and ab came one inverter apart, so one latch half always started 55 to 95 ps late.
     - degrades margin
     - a passes an always-on transmission gate and one inverter, ab two inverters, so both are two stages deep.
     - ``chain`` prints skew_ps (12.7 ps at ss_hot and 20.7 ps at the slow cold crossing, against a 20 ps budget); duty row at every corner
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
     - rise_time and fall_time rows at ss_hot and fs_hot; the fall at ss_hot (0.377 ns on the extracted core) moves 0.8 × 2 pF × 3.0 V at 12.7 mA on average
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
     - the counter bench (repeated, aborted, dead-loop and reset-during-count cases) in the Python tests; the ``logic`` bench around the model with the same sequences, row logic_bench, and its planted fault ``tests/faults/window_nine_cycles.patch``
   * - S3
     - Dead time and crowbar charge had no limit, and the only row that reacts (power, at tt) leaves room for 60% of the load charge as shoot-through.
     - hazard outside the rows
     - Project rows dead_time (at least 50 ps) and crowbar (under 5%), for both OUT edges, at every corner and across the mismatch run.
     - rows dead_time, dead_time_mismatch, crowbar and crowbar_mismatch, met since the second cut (R12, R16)
   * - S4
     - With VDDL at 0 both latch nodes can float high, both output devices are then off and OUT floats; a 1 us ramp into 2 pF hides it.
     - hazard outside the rows
     - xb is held low by a static pull-down from the VDDH detector whenever VDDL is absent, so ng and pg are both high and OUT is driven low.
     - ``powerup`` requires ng and pg high after the ramp (powerup_gates) and after VDDL is lost with OUT high (vddl_loss_gates, vddl_loss_out)

Findings on the first cut and the revised plan
----------------------------------------------

The first cut was read from its netlists and from the waveforms of ``chain`` at ss_hot and sf_cold (R11 to R15); the revised plan was then read against the specification by reading only (R16 to R19).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss_hot the assisted latch node stopped at 2.2 V of 3.0 V when its window closed and crept on the keeper for the rest of the cycle, so the high half's stage-1 p-channel device stayed partly on.
     - degrades margin
     - Each assist window stays open until its node has passed 90% of VDDH at every corner.
     - settle_ns in ``chain``, row latch_settling (at most 1 ns) at every corner
   * - R12
     - Dead time was bought by slow turn-on, and at sf_cold its order flipped: the assist lifted x before xb had fallen, so ng rose before pg was off (−27 ps).
     - blocks the dead-time row
     - Each turn-off is launched from the falling latch node by its own copy chain; the bbm turn-on sides are sized for speed.
     - rows dead_time and dead_time_mismatch at every corner and over 30 samples, dead_time_mismatch_sf_cold over 30 samples at sf_cold
   * - R13
     - The crowbar figure could not tell shoot-through from the Miller kick that the gate swings couple onto OUT.
     - hides a hazard
     - ``chain`` prints the charge common to both output devices over an edge.
     - shoot_pct in ``chain``, rows shoot_through at every corner and shoot_through_mismatch over 30 samples
   * - R14
     - The first cut gave 1.969 ns at ss_hot on the schematic, leaving nothing for the drawn core.
     - blocks the delay row once drawn
     - Reach 1.80 ns at ss_hot on the schematic through the select's drive, the pull-down width and the assist width.
     - ``chain`` segment delays in the design notes; row delay on the extracted core
   * - R15
     - The description of powerup_gates said that ng and pg high hold both output devices off; ng high turns the n-channel device on.
     - wrong statement
     - The description now says that the n-channel device holds OUT low and the p-channel device is off.
     - reading ``signoff/spals.toml``
   * - R16
     - R12's fix as first written could not be built: pg's turn-off is one inversion further from the latch than ng's turn-on.
     - blocks the dead-time rows
     - Each bbm turn-off device has its own lightly loaded copy chain from the falling latch node (ng_off, pg_off), tapered for that device alone. The copies alone still gave −42 ps at sf_cold, so ng's turn-on also waits for pg past mid-supply through one inverter; it costs 108 ps at ss_hot.
     - lead_ng_ps and lead_pg_ps in ``chain``; the dead-time rows above
   * - R17
     - One first-order stage per block cannot match both delay and edge in the model.
     - blocks the model row
     - Each block is two first-order stages, an inner one for its delay and a last one for its edge, each with its own rise and fall time constants; the output pair is a resistance into the real 2 pF. Fitting every block from 100 ps source edges still missed the 5% budget (10.6%, then 5.2% at ss_hot), because the model is blind to input slew, so the input buffer, the bbm, the output pair and the down-shifter are fed the edges that the block before delivered in its own run.
     - ``model`` at every corner: rows model_delay, model_tpd, model_duty_100m and duty_200m_model; the fit's tests in ``tests/test_model.py``; the planted fault in the output pair
   * - R18
     - The static row leaves out the leakage of the synthesised logic, which d_cosim does not draw.
     - incomplete figure
     - ``idle`` simulates the flow's final netlist as the kit's transistor-level cells, in both states. The logic leaks about 2.6 uA at ff_hot, against 1.5 uA in the budget, so the flow keeps no port buffers (14 cells, 0.25 uA).
     - ``static_current`` at ff_hot with the logic as transistors; ``netlist_drift`` in ``flow`` keeps the committed netlist equal to the fresh one
   * - R19
     - The crossings ran only ``chain``, which never closes the ring, so the select, the down-shifter and the clock gate went unexercised and the counter's clock had no source.
     - no source for the clock constraint
     - Each crossing runs ``chain`` and ``testmode`` and records loop period, start time and count error.
     - ``make crossings``, figures in the design notes

Findings on the built macro and the plan that followed
------------------------------------------------------

The built macro was read with its netlists and with short decks around the extracted core (pulse trains, TEST_EN exits and mismatch samples that no bench ran then), and the project was tried as a new user would try it (R20 to R23). The plan that answers them was then read once more before work began (R24 to R28).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A narrow IN pulse, or TEST_EN falling mid-ring, left both latch nodes low and OUT undriven: the assist window is a one-shot from the opposite node, so a flip reversed before that copy had fallen left the returning node on its keeper. A 0.5 ns low pulse at tt left OUT at 46% of VDDH for 2.9 ns; one TEST_EN exit in twelve did the same.
     - hazard outside the rows
     - Each assist gets a re-arm branch gated by its own node's second copy, so a node that has been low for two stages while the opposite node is low is pulled up; the windows close sooner (L = 1 um). The select is an AOI22 with a lockout: each new level of SEL is held for 0.5 to 0.95 ns over the corners, and a keeper with the first delay inverter passes or drops a pulse. The lockout sits after the select, so a TEST_EN exit cannot cut a ring pulse short either. A lone edge's delay grew by 30 ps at ss_hot (1.780 ns). Pulse distortion still missed at ss_hot (135.5 ps against 100 ps); a window closed by the node's own second copy later replaced the re-arm and the L = 1 um window, and met it (R36).
     - ``pulses`` bench (IN pulses of both signs at every corner and over the tt samples) and ``exits`` bench (TEST_EN falling at steps through the ring phase): rows undriven, undriven_mismatch, gate_transit, gate_transit_mismatch, pulse_distortion, pulse_distortion_mismatch, exit_undriven and exit_gate_transit; the planted fault ``lockout_hold_copy`` (the lockout's hold from the wrong copy), caught by row one_pulse_swing on the one-pulse deck
   * - R21
     - Static current exceeded 5 uA on two of eight mismatch samples at ff_hot (up to 5.037 uA, IN high). The test logic leaked about 2.6 uA of it, and CI judged the nominal sample only.
     - blocks a row on a share of parts
     - The test logic sits on a rail switched by a thick-oxide header in an always-on cell (``spals_power``) and is off while TEST_EN is low, with COUNT and DONE clamped low and the flow's port buffers back. The VDDL-loss detector's pull-up is four 0.3/10 um devices in series gated by VDDL, about 0.26 uA at ff_hot in place of 1.48 uA. Budget: 4.0 uA in the worst of 30 samples at ff_hot.
     - rows static_current and static_current_mismatch (``idle`` over 30 samples at ff_hot); the logic's power-down in ``testmode``, rows loop_start and count_error
   * - R22
     - The datasheet's min and max spanned the five corners only, while its operating range includes fast at −40 C: the fast-cold crossing gave 0.770 ns, 0.200 and 0.171 ns edges and 5.86 mW, outside every printed column. Power was printed at tt only, and the test-mode current had never been simulated.
     - wrong statement in the datasheet
     - The table runs over the five corners and the three crossings, and each minimum and maximum names its run. Power is given at the fast-cold crossing, the test-mode current is simulated at tt and at that crossing, and the datasheet gives the count that corresponds to 2.0 ns of delay as a screening limit.
     - the datasheet's table from the CI run and ``make crossings`` (``make datasheet-table``); the ``testcurrent`` bench
   * - R23
     - On a fresh clone ``make`` ran the chain without the drawn core, so every row read "not measured", and the benches' scripts needed a venv on the PATH that only ``.ci/run`` made. ``make datasheet-table`` exited 2 after printing. The model bench printed its parameters under other names and units than the card's (a threshold in percent), and no corner's card was published.
     - set-up
     - ``make`` builds the venv, the RTL, the core's GDS and the model before it simulates, and puts the venv first on the PATH of every recipe. ``make datasheet-table`` exits 0 on a run that holds what it prints and names what is missing otherwise. The model bench writes a card of its corner in the model's own names and units, and ``make model-cards`` commits one for each corner.
     - the README's two commands (``make``, ``make test``) on a fresh clone with an empty HOME, the second in CI through ``.ci/run``; the card's tests in ``tests/test_model.py``
   * - R24
     - The assembled macro's LVS cannot pass against ``cells/spals.sp``: the top holds 14 wire-load capacitors with no kit model, and the d_cosim wrapper of the logic holds XSPICE elements.
     - makes CI red
     - The top holds block instances only, the inter-block wire loads move to one file of capacitors on the instance's inner nets that every bench includes, and the macro's configuration takes the logic from its kit-cell netlist.
     - not built yet: the LVS of the assembled macro's configuration, with every row of ``signoff/spals.toml`` unchanged by the move
   * - R25
     - If TEST_EN powers the test logic up, its clear is already released while the switched rail rises, so every flop can wake in an arbitrary state and the count carries a random offset. No bench saw it: ``testmode`` cleared the RTL with RST_N, and ``idle`` keeps TEST_EN low.
     - hazard outside the rows
     - The always-on cell raises LOGIC_EN only once the switched rail has passed its sense and a delay has run out (7 ns at tt, 11 ns at ss_hot). LOGIC_EN drives the logic's enable input, so its clear holds until then, and it gates the COUNT and DONE clamps and the loop clock.
     - ``wake`` bench (the logic as kit cells, the power switch as a transistor, every flop preset to 1), row wake_clear
   * - R26
     - The routed logic cannot fit the floorplan: the stock flow's die is 104.5 um square against a macro at most 100 um tall, and on a clean clone the macro's GDS would need ``build/flow`` before the ``flow`` bench makes it.
     - the macro cannot be assembled
     - The logic's die is set in its flow configuration for a macro, without the ring margin, the flow is re-timed, and the macro's layout target depends on the flow.
     - not built yet: setup_slack and hold_slack of the re-timed flow, and the assembled macro's DRC
   * - R27
     - A dense pulse sweep over the corners and samples, the TEST_EN exits, 30 ``idle`` samples and the new configurations came to about three times what is left of a 30-minute CI.
     - CI misses its aim
     - CI runs a coarse grid of widths with a few near each corner's pass-or-block boundary, the dense sweep is a make target whose results are recorded, and faults aim at a one-width deck.
     - the CI time printed by ``.ci/run``; ``make pulses`` outside CI
   * - R28
     - A row of at most zero runt pulses cannot hold: OUT's peak is continuous in the pulse width, so some band of widths leaves a runt on every part, and where a sweep lands in it is luck. At that width both output gates can be part on, which the undriven time does not count.
     - the row is flaky or unmeetable
     - The lockout's keeper and first delay inverter make the pass-or-block decision, and the rows are the undriven time and the longest time either output gate spends between 10% and 90% of VDDH in one excursion. The band is within the 10 ps budget at sf_cold and for positive pulses at tt and ss_hot, but a passed pulse is only stretched to the lockout time, which is shorter than a full OUT swing needs elsewhere: the band was 45 to 882 ps there (design notes, "Dense sweep and runt band"). With the RC lockout of R36 every band is within 10 ps, and the rows partial_pulses and out_dwell gate it.
     - rows gate_transit and gate_transit_mismatch; the runt band from ``make pulses``, recorded in the design notes

Findings on the pulse repair and the logic's power-down
-------------------------------------------------------

The pulse repair and the power-down were read with short decks around the extracted core (slow ramps, held levels, lone pulses and exits with IN toggling) and with a sign-off run in a clean clone on a loaded machine (R33 to R38). The plan that answers them was then read once more (R39 to R43).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The select's lockout inverts its hysteresis: once the lockout ends, sel is held only through its small selb device while the hold device has armed the opposite stack. At fs_hot a 100 ns IN ramp makes sel cross five times and OUT switch five times, and IN held at 0.61 to 0.70 V makes OUT oscillate rail to rail with a period of about 3 ns.
     - hazard in ordinary use
     - Positive hysteresis of at least 100 mV at every corner, thresholds within 30% to 70% of VDDL, and a lockout that never reverses it.
     - ``slow`` bench at every corner (ramps of 1, 10 and 100 ns, the slow pair and a held level with seeded noise): rows slow_extra_edges, hysteresis, vth_rise, vth_fall and slow_out_dwell; the planted fault ``hysteresis_keeper_width`` (the select's keeper ten times too narrow), caught by row hysteresis_one on the one-ramp deck ``slow_one``. The fix is a stronger holding side (selb devices 6/12 um, keeper 1/2 um): 113 to 239 mV over the corners.
   * - R34
     - TEST_EN falling while IN toggles leaves sel at 0.83 to 0.92 V for 0.4 ns at fs_hot and OUT at 53% of VDDH for 2.0 ns between 10% and 90%. ``exits`` holds IN low and cannot see it.
     - hazard at a mode change
     - The select's decision regenerates at a change of source as at an IN edge.
     - ``exits`` with IN at 100 MHz and 18 exits timed from IN's next edge: rows exit_undriven, exit_gate_transit and exit_out_dwell; ``make exits`` for 82 exits in 50 ps steps. The fix is a faster enable inverter, since ENB's lag let both sources' devices pull sel at once. The bench's TEST_EN timing puts sel against IN at tt; at ss_hot and ff_hot fewer of its exits move sel (it prints how many).
   * - R35
     - Lone negative pulses of 0.12 to 0.20 ns at fs_hot leave both output devices off for 0.505 to 0.525 ns, while ``pulses``, with its pulses 3 ns apart, prints 0.415 ns.
     - a row passes on a kinder stimulus than use
     - Every pulse of the bench starts from a settled state.
     - ``pulses`` with every pulse lone (10 ns after the one before) and a check that ng, pg and OUT hold still before each; ``pulses_samples`` for the 30 tt samples: rows undriven and undriven_mismatch
   * - R36
     - OUT stops part-way for a wide band of widths at fs_hot and ff_hot (peaks of 16% to 82% of VDDH, up to 1.21 ns between 10% and 90%), since a passed pulse is only stretched to the lockout time. The rows judge ng and pg, not OUT.
     - hazard: the power switch sits in its linear region
     - A lockout time that covers the output's full swing at every corner, and rows on OUT's dwell.
     - rows partial_pulses, out_dwell (``pulses``, and their mismatch rows on ``pulses_samples``), exit_out_dwell and slow_out_dwell; the runt band and OUT's dwell at its bounds from ``make pulses``, in the design notes. The lockout is now timed by two RC timers of the kit's poly resistor, whose time moves little over the corners (ss_hot against fs_hot 1.05 and 1.16 in place of 1.66 and 1.64), and the core's assist window is closed by the node's own second copy.
   * - R37
     - One sf_cold mismatch sample voided its ``chain`` run in CI and in a clean clone: the operating point failed, ngspice's transient fallback failed with "timestep too small" and every node was NaN. Start-state guesses only moved the failure to other samples.
     - sign-off cannot pass
     - Every bench that holds the top starts from its own power-up under ``uic``, VDDH ramped from 0 before VDDL, with no operating point and no guesses; each measurement checks the start state before its first stimulus and voids a run that did not settle.
     - every mismatch row over its 30 samples in CI (sample 27 at sf_cold gives the corner's worst dead time, 53.9 ps); the start-state tests in ``tests/test_edges.py`` and the benches' tests
   * - R38
     - ``testmode`` took 1021 s of CPU at tt alone, and on a loaded machine it was stopped at sf_cold by the 30-minute time-out, so the run ended SIGNOFF FAIL.
     - CI verdict depends on the machine's load
     - A shorter ``testmode`` (DONE's reference edge 30 ns after the window), a time-out of four times its CPU, and each bench's CPU recorded. Looser tolerances and an earlier window were tried and left out: they move the count error.
     - the CPU and time-out tables in the design notes ("Sign-off runs"); ``.ci/run``'s printed time
   * - R39
     - Noiseless ramps cannot see a lost hysteresis, and thresholds read on a 1 ns ramp carry about 85 mV of the input stage's delay each way at ss_hot.
     - a row and its fault pass on a kinder stimulus
     - Thresholds and hysteresis from the slowest ramp only, seeded noise on the slow ramp and the held level, the fault aimed at ``hysteresis_mv`` on a short deck.
     - the ``slow`` bench's thresholds on its noiseless 100 ns ramps, its noisy ramp and held level; the fault ``hysteresis_keeper_width`` on ``slow_one`` (row hysteresis_one)
   * - R40
     - OUT's dwell of at most 1 ns cannot hold beside the undriven row: a pulse that turns back just short of the far rail spends about 1.26 ns between 10% and 90% at ss_hot.
     - the row is flaky
     - OUT's dwell at most 1.3 ns, and at most one partial OUT pulse in a ``pulses`` grid whose widths near each boundary are at least 20 ps apart.
     - rows out_dwell, out_dwell_mismatch, partial_pulses and partial_pulses_mismatch, with the widths near the boundary 20 ps apart in ``pulses`` and ``pulses_samples``
   * - R41
     - ``exits`` with IN toggling at a few phases can miss R34, whose exit fell 1.1 ns before an IN edge.
     - a row passes on a kinder stimulus than use
     - Exits timed from IN's next edge, from 1.5 ns before it to 0.5 ns after in 0.25 ns steps, both IN directions; a denser grid as a make target.
     - the 18 timed exits in ``exits`` and the 82 of ``make exits``, recorded in the design notes
   * - R42
     - Neither CPU nor the new benches were budgeted: today's CI was about 10,300 CPU-s, and the power-up start, lone pulses, timed exits and a ``slow`` bench would bring it near 15,900, past 120 minutes on two cores.
     - CI misses its aim, and fails on a small machine
     - A table of each bench's CPU, runs and total in the design notes, each change showing its line first; the total under 10,000 CPU-s; coarser step caps where no figure moves; faults on short decks.
     - the CPU table in the design notes ("Sign-off runs"); ``.ci/run``'s printed time and CPU. The RC lockout of R36 took CI to about 11,000 CPU-s and 2029 s, over both aims (design notes, "CI time"); not yet mended.
   * - R43
     - A time-out of twice a bench's CPU leaves too little room for the 1.7 times that a loaded machine stretched ``testmode``.
     - CI verdict still depends on load
     - Each bench's time-out at least three times its CPU at its slowest corner, the ratio recorded.
     - the time-out table in the design notes; ``minutes`` in ``signoff/spals.toml``
   * - R44
     - Datasheet claims held in fewer conditions than stated: narrow pulses at ss, 125 C, high VDDL, VDDH 3.0 V; near-balance widths and exits; delay screen; IN in test mode; VDDL loss.
     - misleads an integrator
     - Statements narrowed
     - datasheet, README
