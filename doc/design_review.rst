Bias generator design review
============================

The bias generator is a 1 uA current reference that adds a PTAT current and
a CTAT current, with a start-up circuit, and copies the sum into a tile of four
sinking outputs (isnk0 to isnk3) and four sourcing outputs (isrc0 to isrc3).
The PTAT current comes from a PMOS beta multiplier with a res_high_po source
resistor R_P. The CTAT current is V_EB of a pnp_05v5 across a res_xhigh_po
resistor R_C, held there by a two-stage error amplifier that drives M_C.
Each sourcing output is a PMOS copy on the I_P line in parallel with one on
the M_C line, and each sinking output is an NMOS copy of a summing diode.

The architecture carries every fix in the table. The library holds the six
primitive devices, the composites, the guard rings and, at schematic level,
the current reference and the distribution tile, with the sizing script and
three studies of the reference (``doc/core_line.rst`` and
``doc/ctat_loop_gain.rst``). A covering test or run that does not exist yet
comes with a later step of the order of work, and until then it is listed as
pending in ``signoff/pending`` under the key given in its row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Resistor tempco dropped by ngspice
     - The card gives the res_xhigh_po body tc1 = -2.47e-3 /K and
       tc2 = 2.7e-6 /K2, and ngspice 45 drops both. Weighted for V_EB alone,
       the card view moves the output +28 % at 125 C and -15 % at -40 C while
       the ngspice view shows nothing. With both resistors of that type no
       weighting holds both views.
     - high
     - R_P becomes res_high_po, whose temperature coefficient ngspice applies,
       so only I_C differs between the views. The weights and inversion level
       are chosen to hold +/-8 % in both views.
     - The sizing script prints the drift in both views, and
       ``tests/test_card.py`` holds the card wrapper's resistance ratios at
       -40 and 125 C to the kit card within 0.1 %, also with the temperature
       moved inside one run. Step 7, the benches ``tempco`` (row
       ``temperature_drift``, worst 7.28 %) and ``tempco_card`` (stretch row
       ``temperature_drift_card``, worst 7.48 %) on the schematic at every
       corner and supply (``doc/benches.rst``).
   * - 2. Mismatch constants
     - The kit gives A_VT = 3.36 mV um (nfet_01v8) and 5.86 mV um
       (pfet_01v8), not 4, and gm/I at 1 uA and -40 C is 21 to 23 /V, not 15.
       A 40-sample tt_mm run at -40 C gave a pairwise 3 sigma of 9.3 % for
       40/1 PMOS sources and 4.8 % for 10/4.5 NMOS sinks, against 4 %.
     - high
     - Sizing is done at -40 C from the kit's constants and aims at 3.2 %, to
       leave room for the scatter of a 40-sample estimate. PMOS sources get
       W L of 320 um2 or more (wider rather than longer) and NMOS sinks
       70 um2 or more.
     - The sizing script's estimate at -40 C (sinks 2.75 %, sources
       2.08 %). Step 7, the ``mismatch`` bench, 40 samples at every corner
       and temperature on the schematic: each pair's 3 sigma is 2.79 % at
       worst (sinks at ss, -40 C) and 2.29 % for the sources
       (``doc/benches.rst``). The row waits for the layout.
   * - 3. Line sensitivity of the PTAT core
     - A PMOS beta multiplier with 40/1 PMOS, K = 8 and R_P = 150 kOhm moves
       I_P by 16 %/V at tt, 27 C and by 34.5 %/V at ss, -40 C. With a PTAT
       share of 0.4 to 0.7 the outputs move 5 to 10 %/V before any copy,
       against 4 %/V.
     - high
     - The Kx PMOS is cascoded and the NMOS mirror under the 1x diode is a
       SelfCascode stack. The core is budgeted at 1 %/V, and the sizing script
       prints each branch's line figure at ss, -40 C.
     - Step 4, the ``SelfCascode`` cell and its bench ``selfcascode``, which
       holds the stack's output change against a small-signal estimate
       (row ``selfcascode_output``). Step 6, the core-only line run at
       schematic level (``doc/core_line.rst``) and the sizing script's branch
       figures. Step 7, row ``line_sensitivity`` after extraction, pending as
       ``bias_generator:spec:line_sensitivity``.
   * - 4. One-stage amplifier swing
     - At ss, -40 C, 1.2 V the one-stage output cannot fall below 0.18 to
       0.31 V, while an M_C with L = 1 um needs 0.156 V at its gate, so I_C
       collapses. Only L = 0.15 um fits, and a 2 um copy of it carries under
       1 %. At ss, 125 C a pair of W/L 1 to 4 leaves its tail 48 to 109 mV
       against 137 mV.
     - high
     - A two-stage amplifier with an NMOS first stage in weak inversion
       (W/L of 20 or more) and a PMOS common-source second stage that swings
       to about 0.1 V. M_C and its copies are long, cascoded line devices.
     - Step 6, the sizing script's first-stage and tail margins at ss, 1.2 V,
       -40 C and 125 C. Step 7, rows ``line_sensitivity`` and ``startup_on``
       at ss, -40 C, 1.2 V after extraction. Pending as
       ``bias_generator:spec:line_sensitivity`` and
       ``bias_generator:spec:startup_on``.
   * - 5. Copies of another length
     - A 90/2 copy on a 45/1 line carries 0.642, 0.692 and 0.758 of its
       intended current at -40, 27 and 125 C (ss). The copy alone adds -7.2 %
       and +9.5 % of drift.
     - medium
     - Every copy has its line's L and is cascoded where its drain follows
       vdd. Longer copies are no longer an option.
     - Step 3, the unit test
       ``tests/test_composites.py::test_mirror_refuses_unequal_units``, which
       builds MirrorArray with unequal W and with unequal L and expects an
       error. Step 7, row ``temperature_drift`` after extraction. Pending as
       ``bias_generator:spec:temperature_drift``.
   * - 6. Fold branch headroom
     - The fold PMOS diode takes 1.07 V at ss, -40 C, 1.2 V and leaves 0.12 to
       0.13 V for the fold NMOS. The sources then move 7.5 to 10.6 %/V.
     - high
     - The fold is removed. Each sourcing output is a PMOS copy on the I_P
       line in parallel with one on the M_C line.
     - Step 7, row ``line_sensitivity`` on the sourcing outputs after
       extraction. Pending as ``bias_generator:spec:line_sensitivity``.
   * - 7. Output compliance
     - An NMOS sink swept from 0.3 to 0.9 V at -40 C moves 5.5 % at 20/2.25
       and 4.2 % at 15/3, against 3 %. The limit is set by output resistance,
       not by saturation.
     - medium
     - NMOS sinks use L of 6 um or more (a 6/8 sink moved 1.8 %) or a
       cascode.
     - Step 7, the ``compliance`` bench on the schematic: 1.72 % at worst
       (sinks at 0.3 V, ss, -40 C) with 12/10 sinks. The row after
       extraction waits for the layout.
   * - 8. CTAT loop compensation
     - No row failed, but an uncompensated estimate of the CTAT loop
       gives about 20 degrees of phase margin (loop gain near 50 dB,
       poles near 30 kHz and 2 MHz).
     - medium
     - Miller compensation with a MiM capacitor and a series resistor, for
       60 degrees or more at every corner and temperature.
     - Step 6, the schematic-level loop-gain run before layout. Step 7, rows
       ``startup_settling`` and ``startup_on`` after extraction. The loop-gain
       run is ``doc/ctat_loop_gain.rst``. Pending as
       ``bias_generator:spec:startup_settling`` and
       ``bias_generator:spec:startup_on``.
   * - 9. Margin of the R_P-halved fault
     - Halving R_P moves the drift to about 9.8 to 11 %, only 2 to 3 % past
       the 8 % limit.
     - low
     - A second fault entry gated by ``hand_deck_agreement``, which the halved
       resistor misses by about 40 %. The design is not weakened to widen the
       first margin.
     - Step 7, both fault entries. With the first design the drift entry
       read 8.84 to 10.39 % and the cross-check 69.0 to 92.6 %. With the core
       of step 8 the halved R_P leaves the drift at 6.24 % at worst, so only
       ``rp_halved_crosscheck`` catches it (84.1 to 97.7 %) and the drift
       entry stands in ``signoff/pending``, as finding 9 foresaw.
   * - 10. CI time
     - Each plain ngspice start loads the models in 4.4 s, about 46 CPU-minutes
       in all. The sign-off does not reload the library for every run, and a
       360-run mismatch row of a small deck took 9.5 s on 8 cores (55 s of
       CPU).
     - none, not a fault
     - None needed now. The time is measured again with the real deck at
       step 6.
     - The CI time is measured in every closing note.
   * - 11. The CTAT loop oscillates
     - A 2 pF Miller capacitor with 2 MOhm in series, and 2 pF on the M_C gate
       line, oscillated at 1.2 to 1.5 MHz after both supply ramps. The sinks
       still passed the 90 % settling rule and the sources never settled.
     - high
     - The network of finding 16, and a ripple figure for every output over
       the last 50 us of the start-up window, held at 1 % or less by a row of
       the project's own.
     - Step 6, the ``ctat_loop_gain`` study (phase margin at 18 points in
       both views, and a supply step at each). The start-up study prints the
       ripple of I_P and I_C, and the block's start-up bench prints
       ``ripple_pct`` of every output, held by the project's row
       ``startup_ripple`` at the schematic item now.
   * - 12. The PMOS core is not PTAT
     - An 80/2 pfet_01v8 gives a V_SG difference of 97.9, 111.5 and
       117.3 mV at -40, 27 and 125 C, against 86.6, 111.5 and 147.9 mV for
       PTAT, so I_P moves only -5.6 % and -0.7 % from 27 C.
     - medium
     - The sizing script takes the weights from simulated I_P(T) and I_C(T)
       at every corner, and n U_T ln(K) / R_P sets only the nominal current.
     - Step 6, the sizing script's weight table, with the drift it predicts
       in both views. The schematic tempco run comes with the ``tempco``
       bench, pending as ``bias_generator:spec:temperature_drift``.
   * - 13. Pull-up current and a single injector
     - 40 pfet of 0.42/0.15 drew 1.48 uA at tt and held the injector on. With
       one injector, ss, -40 C, 1.2 V settled with the Kx cascode off.
     - medium
     - A chain of 100 pfet 0.42/1 um, and a second injector on the cascode
       bias line.
     - Step 6, ``CurrentReference`` and its start-up study, and the faults
       ``startup_net_open`` (caught by ``startup_on``) and
       ``startup_injector_shrunk`` (caught by ``startup_settling``, listed as
       ``rusticbias:fault:injector_gate``).
   * - 14. Short drain-side devices in the NMOS stacks
     - With 32/2 over 8/4 a sink moved 4.07 to 4.15 %/V at -40 C.
     - medium
     - Long drain-side devices. Every NMOS stack of the reference is 16/8
       over 1/5 um, and the sizing script prints each branch's line figure.
     - Step 6, the ``core_line`` study, with the sizes it took in
       ``doc/core_line.rst``. Step 7, row ``line_sensitivity`` after
       extraction.
   * - 15. A device wider than the model bins
     - A single pfet of W = 1280 um has no valid model, because the bins end
       at 1.01 mm.
     - low
     - Wide devices are repeated finger instances of one W and L.
     - ``tests/test_reference.py::test_no_instance_past_the_model_bins`` and
       the same test of the tile in ``tests/test_tile.py``.
   * - 16. The series resistor causes the oscillation
     - Rz = 2 MOhm, 20 to 25 times 1/g_m of the second stage, left the loop
       gain flat at about 36 dB up to node F's pole. A dominant pole on the
       line needs about 1 nF.
     - high
     - Miller compensation with Cc of about 20 pF and Rz near 1/g_m, set by
       the loop study. With Rz = 1.45 / g_m (408 kOhm) the loop keeps 72.5
       degrees or more at every point in both views, where 2.75 / g_m gave
       40.8 degrees (card view) at ss, -40 C, 1.95 V.
     - Step 6, the ``ctat_loop_gain`` study at 18 points in both views.
   * - 17. The stable loop misses 50 us
     - With the stable network and a 1 us ramp the outputs settled at 53.7
       to 69 us, because the M_C line slewed at about 5 mV/us.
     - high
     - A preset of the CTAT loop while the sense node is high. The M_C gate
       line is tied to the I_P gate line and the Miller capacitor's node to
       the amplifier's mirror node.
     - Step 6, the reference's start-up study in ``doc/ctat_loop_gain.rst``,
       and the block's start-up bench, which holds ``startup_settling`` at
       every corner, supply, temperature and ramp on the schematic.
   * - 18. The compensation window and the card coefficient
     - Rz of 0.2 or 0.3 MOhm gave 56.7 to 56.8 degrees at one corner, and an
       Rz of res_xhigh_po in the card view 48.1 to 58.3 degrees.
     - medium
     - Rz of res_high_po, and the loop study in both views.
     - Step 6, the ``ctat_loop_gain`` study, run in the ngspice view and with
       the card's coefficient on every res_xhigh_po body
       (``rusticbias.analysis.card``, tested in ``tests/test_card.py``).
   * - 19. Trapezoidal integration reads a settled output as ripple
     - A settled source flipped between 1.0415 and 1.1528 uA at every step
       (9.66 % of ripple) and read 5 % high.
     - medium
     - Gear integration in every start-up run.
     - Every start-up deck in ``studies/`` and ``benches/startup.sp`` sets
       ``method=gear``. The ripple reader's test ``tests/test_waves.py`` holds
       the flip case and says why Gear is needed.
   * - 20. The feasibility table gave the sinks' settling only
     - The sinks read 29.9 us where the sources never settled.
     - medium
     - The table was corrected.
     - This record. The start-up study reports I_P and I_C each, and the
       block's start-up bench will report every output.
   * - 21. A preset outliving the injectors shuts the core off
     - A hold kept past the injectors at ff, 27 C, 1.2 V left the outputs at
       0.004 uA.
     - high
     - The injectors and the NMOS preset gates are driven by one buffered
       signal, and the PMOS preset gates by its inverse, which lets go first.
     - Step 6, ``CurrentReference`` (the connections of ``mij1``, ``mij2``
       and the gates ``mtn1`` to ``mtp2``) and its start-up study, and row ``startup_on`` of the block's start-up
       bench at every corner on the schematic.
   * - 22. Pass gates on the sense node slow the sense
     - Gates on the sense node loaded its 4.8 nA pull-up, and 6 of 27 points
       missed 50 us.
     - medium
     - Two small inverters between the sense node and the gates.
     - Step 6, ``CurrentReference`` and its start-up study.
   * - 23. Thin start-up margin in the card view
     - 41.7 us in the ngspice view and 46.0 us in the card view at ff, 125 C,
       1.2 V.
     - medium
     - The start-up runs are repeated in the card view at 125 C.
     - Step 6, the start-up study's card-view rows in
       ``doc/ctat_loop_gain.rst``.
   * - 24. The sink area was budgeted too small
     - 10/8 sinks (80 um2) gave 3.82 % pooled and 4.21 % for the worst pair
       at ss, -40 C.
     - high
     - Sinks of 12/10 um.
     - Step 6, the sizing script's mismatch estimate and the tile's sinks
       (``tests/test_tile.py``). Step 7, the 40-sample ``mismatch`` bench:
       3.07 % in the prototype became 2.55 % pooled and 2.79 % for the worst
       pair of the sinks at ss, -40 C.
   * - 25. Plain DC runs find false operating points
     - 5 of 27 operating points converged to states that the start-up never
       reaches, one of them plausible.
     - high
     - Every DC and AC run starts from the settled state of a start-up
       transient and fails when it leaves that state by more than 0.1 %.
     - Step 6, ``rusticbias.analysis.studies`` (every loop-gain and step run
       is checked against its settled state with
       ``rusticbias.analysis.states``, tested in ``tests/test_states.py``).
       The block's ``dc`` and ``line`` benches check every operating point
       and sweep end against a settled start-up, and
       ``tests/test_benches.py`` shows that a planted state fails the check.
       In this design a plain operating point found the settled state at all
       27 points, so the planted state is a transient cut short, not one of
       the prototype's false solutions (``doc/benches.rst``). Step 7, the
       ``supply`` and ``crosscheck`` benches start from settled start-ups,
       and ``supply`` also holds its point to the live-state checks of
       finding 29.
   * - 26. A seed set in .spiceinit does not repeat
     - ``set rndseed`` in .spiceinit drew different sinks on two runs.
     - low
     - Our own decks set ``.option seed`` in the deck.
     - The corner header of ``rusticbias.analysis.corners`` writes
       ``.option seed=1``. No mismatch study of our own exists yet, so the
       repeat-run check waits for one.
   * - 27. The CI budget does not close after extraction
     - A start-up transient costs about 12 CPU-seconds. Two start-up faults
       repeating all 54 transients, and a mismatch row starting each of its
       360 samples from a start-up, reach about 60 minutes on 2 cores before
       extraction slows anything.
     - high
     - Swept and sampled points are operating points held to the live-state
       checks, with a start-up only where they fail. The start-up faults gate
       on rows of our own at ss, -40 C, 1.2 V alone.
     - Step 7, the ``tempco`` and ``tempco_card`` benches (one start-up and
       eight operating points a run, about 15 CPU-seconds), the rows
       ``startup_settling_cold`` and ``startup_on_cold`` that the faults
       ``startup_injector_shrunk`` and ``startup_net_open`` gate on, and
       ``.ci/run`` timed on 2 cores in every closing note.
   * - 28. Cc's bottom plate must stay on the M_C line
     - Cc's met3 bottom plate carries 0.1 to 0.4 pF to the layers below. On
       z or o1 it moves the remaining pole from about 3.9 MHz to 0.8 MHz and
       costs 11 to 19 degrees.
     - high
     - The Miller network keeps the order o1, Rz, z, Cc, mcg with the bottom
       plate on mcg. The loop's stability becomes a row of our own on the
       extracted block.
     - ``tests/test_reference.py::test_miller_network_keeps_the_bottom_plate_on_mcg``.
       The row on the extracted block comes with step 12 and is pending as
       ``rusticbias:spec:loop_stability``.
   * - 29. Swept and sampled points can fall into a false state
     - A temperature sweep, an output sweep or a mismatch sample is solved
       away from the settled state, and a DC sweep of the block fell back on
       gmin stepping, which drops the initial guess.
     - medium
     - Every solved point passes the live-state checks (|V(F) - V(E)| within
       50 mV, a supply current above zero and below twice the settled one,
       no gmin or source stepping) or is solved again from its own start-up,
       and the bench fails if it still does not pass.
     - Step 7, ``rusticbias.analysis.states.check_live`` with its cases in
       ``tests/test_states.py``, and ``tests/test_tempco.py``, where a false
       state planted at a swept temperature fails the check, one that
       persists fails the bench, and the swept points at -40 and 125 C agree
       with their own start-ups within 0.1 %.
   * - 30. The capacitors do not fit the planned outline
     - About 19000 um2 of MiM cannot sit over a block of 14400 um2.
     - medium
     - The outline follows the arrays and the capacitors (about 40000 to
       50000 um2 with the 32-finger core), with Cc over the core's and the
       loop's arrays.
     - The area figure of ``bias_generator`` once its layout exists, pending
       as ``rusticbias:stretch:area``.
   * - 31. Masters and copies split across the block
     - An offset of 1 mV between a master in the reference and its copy in
       the tile moves the copy by about 2.8 % at 27 C and 2.1 % at 125 C,
       which the sign-off cannot see.
     - medium
     - The layout is organised by matching, with every PMOS on pg and mcg in
       one line array, common-centroid on each line.
     - The centroid check of the library on the built line array, which
       finds every device within 0.01 gate pitch of the centre
       (``tests/test_arrays.py``, ``doc/layout.rst``), and the drift row
       after extraction, pending as ``rusticbias:cell:BiasGenerator``.
   * - 32. The start-up budget leaves out the core's own recovery
     - By hand, pg settles with C_pg over the core's loop transconductance,
       46 us at ss, -40 C, 1.2 V for a core of 32 fingers with K = 8.
     - high by hand, not borne out
     - The sizing script prints the recovery term, 11.7 us at ss, -40 C for
       the chosen core (36.2 pF on pg, g_loop 7.13 uS).
     - Step 8, the start-up bench on the chosen core at all 54 points:
       12.37 us at ss, -40 C, 1.2 V and 19.43 us at worst (ff, 27 C, 1.2 V,
       1 us ramp), against 32.62 us for the first design
       (``doc/startup_bench.rst``). The recovery term is tested in
       ``tests/test_sizing.py``.
   * - 33. The 0.25 uA core trades start-up against phase margin
     - Half the branch currents with the same Cc slow every slew, and its
       outputs overshot to 169 uA after a 1 us ramp.
     - high
     - The core keeps 0.5 uA a branch, so every branch current, Cc, Rz and
       the start-up keep their sizes.
     - Step 8, the loop study on the chosen core: 68.5 degrees at worst in
       the ngspice view and 64.8 degrees in the card view, both at ss,
       -40 C, 1.2 V (``doc/ctat_loop_gain.rst``).
   * - 34. The reported second state is a diverged solve
     - A core of 24 fingers with K = 8 read 1.15 mA of I_C at tt, 125 C,
       which R_C cannot carry, and the sizing script went on.
     - medium
     - The script stops when a weight run has not settled or reads an I_P or
       I_C past what the whole supply drives through R_P or R_C. The state
       checks hold the supply current under twice its settled value.
     - ``tests/test_sizing.py::test_diverged_24_finger_core_fails`` and the
       cases beside it, and the supply ceiling cases of
       ``tests/test_states.py``.
   * - 35. More line fingers slow every bench
     - 32 fingers with K = 8 take the lines from 272 instances of 10/2 um to
       672.
     - medium
     - Every line device is drawn as fingers of 20/2 um: 16 for the 1x diode,
       M_C and the PNP feed and 128 for the Kx device (the W/L of 32 and 256
       fingers of 10/2 um), and 28 and 4 for each copy, as the sizing script
       weighs them. The lines hold 336 instances.
     - A start-up transient at ss, -40 C, 1.2 V took 4.1 s with the first
       design, 10.2 s with 32 fingers of 10/2 um and 5.8 s with 16 fingers
       of 20/2 um. ``.ci/run`` is timed on 2 cores in the closing note.
   * - 36. A stack size that the array accepted did not draw
     - A random draw of stack sizes built a drain-side finger of 22.445 um,
       which the stack array accepted and its row then refused: the row's
       dummies stand on body islands and add an eleventh diffusion track,
       which the latch-up limit had not counted.
     - medium
     - The limit counts every track that a row draws, so the stack array
       refuses a drain-side finger over 22.44 um with a message that names
       stack_drain_w.
     - ``tests/test_arrays.py::test_stack_finger_past_latchup_reach_is_refused``.
   * - 37. The start-up read ng alone
     - After 20 us at 0 V, ng held charge; outputs took 88.8 us (ss, 125 C,
       1.2 V).
     - high
     - A line-current monitor gates the sense; the injector signal is held.
     - Row ``startup_cycle``, fault ``startup_monitor_tied``.
   * - 38. The start-up threshold was absolute
     - ff with high passives at 1.95 V fired the start-up every 8 to 15 us
       (0.9 to 31 uA); 0.75 V brown-outs took 57 us.
     - high
     - A mirrored copy of ng pulls SN up against the line monitor.
     - ``tests/test_crossings.py``, row ``startup_cycle``, fault
       ``startup_copy_open``.
