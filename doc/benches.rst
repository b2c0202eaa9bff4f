DC and line benches of the bias generator
=========================================

The benches ``dc`` and ``line`` measure ``bias_generator`` with every sink
held at 0.6 V from ground and every source at vdd - 0.6 V from vdd, as in the
start-up bench. Both are command benches
(``python -m rusticbias.analysis.benches dc`` and ``... line``), because each
one chains a start-up transient into the run that gives its figure, and a
plain sign-off deck cannot do that. They write their decks into
``$SIGNOFF_DIR``, include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, run
ngspice with one thread and print one value per output under the row's
figure name, so that every output is judged.

Every start-up is a 1 us supply ramp followed by 200 us of Gear integration
(``method=gear maxord=2 reltol=1e-4``) with a largest step of 1 us, from a
discharged block (``uic``), because the operating point at vdd = 0 can put
the top of R_C thousands of volts below ground. At ff,
125 C, 1.2 V, at tt, 27 C, 1.8 V and at ss, -40 C, 1.95 V a largest step of
50 ns gave the same settled state to the six digits that ``wrnodev`` writes.

dc
--

1. A start-up transient at the corner's vdd and temperature. Its outputs must
   have settled: none may move by more than 0.01 % over the last 20 us.
2. An operating point at the same supply, with every node voltage of the
   settled state (written by ``wrnodev``) given as ``.nodeset``.
3. The operating point's node voltages and its eight output currents are
   compared with the settled state. The bench exits non-zero, so the row
   cannot pass, when any of them differs by more than 0.1 % (floors 1 mV and
   1 nA, ``rusticbias.analysis.states.check_state``).
4. ``iout_ua`` is printed for each output, positive for a current in the
   intended direction.

line
----

Each sweep is one transient. It starts with the start-up at its first supply,
and then steps the supply by 50 mV every 80 us (1 us ramps) up to 1.95 V. At
the end of every hold each output must have moved by 0.01 % or less over the
last 20 us, and its value there is the sweep point. The state at the end of
the sweep (all node voltages and the eight currents) must lie within 0.1 % of
a separate start-up transient at 1.95 V, so a sweep that wandered to a false
state fails. The figure of each output is (max - min) / I(1.8 V) over the
span, 0.75 V for ``sensitivity_pct_per_v`` and 0.95 V for
``sensitivity_1v0_pct_per_v``.

- A fault in the 1.2 V sweep or in the 1.95 V start-up makes the bench exit
  non-zero.
- A 1.0 V sweep that fails its own checks leaves its figure out and says why
  in command.log. The stretch row then reads "not measured" and the
  binding row keeps its figure.

We use held steps because a DC sweep of the whole generator did not continue
from one point to the next. At ss, -40 C, starting from the settled state
as ``.nodeset``, ngspice fell back on gmin stepping ("Dynamic gmin stepping
failed", then "True gmin stepping completed") as follows.

.. list-table::
   :header-rows: 1

   * - Sweep from 1.2 V to 1.95 V
     - Points with gmin stepping
     - CPU time (s)
   * - 50 mV steps, with the nodeset
     - 10 of 16
     - 55
   * - 10 mV steps, with the nodeset
     - 46 of 76
     - 331
   * - 50 mV steps, without a nodeset
     - 16 of 16
     - 134
   * - 1 mV steps from 1.2 to 1.21 V, with the nodeset
     - 0 of 11
     - 3.7

The points of a 25 mV sweep (135 s) agreed with the held steps within
0.004 %, but at 55 s or more for one sweep the line row (two sweeps at 9
points) would not fit the CI budget. The held steps cost 22 to 35 s for the
whole bench.

Results
-------

Runs: ``signoff sim signoff/bias_generator.toml line --corner C --schematic``
and ``... dc ...`` at commit bfce81f, for each corner C, with ``--at`` lists
of at most two points so that no more than two of these runs went at once.
The schematic is ``build/spice/bias_generator.spice``. The four sinks read
alike, and so do the four sources.

.. list-table:: line (%/V)
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Sinks, 1.2 to 1.95 V
     - Sources, 1.2 to 1.95 V
     - Sinks, 1.0 to 1.95 V
     - Sources, 1.0 to 1.95 V
   * - tt
     - -40
     - 0.878
     - 0.718
     - missed, unsettled
     - missed, unsettled
   * - tt
     - 27
     - 0.664
     - 0.564
     - 2.04
     - 1.75
   * - tt
     - 125
     - 0.508
     - 0.432
     - 0.555
     - 0.463
   * - ss
     - -40
     - 0.817
     - 0.657
     - missed, unsettled
     - missed, unsettled
   * - ss
     - 27
     - 0.584
     - 0.492
     - 2.33
     - 2.02
   * - ss
     - 125
     - 0.444
     - 0.374
     - 0.490
     - 0.404
   * - ff
     - -40
     - 0.987
     - 0.812
     - missed, unsettled
     - missed, unsettled
   * - ff
     - 27
     - 0.778
     - 0.661
     - 1.96
     - 1.68
   * - ff
     - 125
     - 0.604
     - 0.515
     - 0.659
     - 0.550

The binding row (4 %/V) is met on the schematic at all nine points, worst
0.987 %/V for the sinks at ff, -40 C. The stretch row is met at 27 and 125 C
(2.33 %/V at worst, sinks at ss, 27 C) and missed at -40 C, where the outputs
at 1.0 V stay far below their 1.8 V values and do not settle, so the bench
prints no figure there:

- tt and ff: the start-up at 1.0 V still moved 0.70 % and 0.58 % over the
  last 20 us of its 200 us window.
- ss: the 1.05 V hold still moved 3.6 %. At 1.0 V the sinks read
  0.345 uA at the end of the window, against 0.8555 uA at 1.8 V. A 2 ms
  start-up at 1.0 V, run once with the same load, settled at 0.373 uA only
  after about 1 ms, 56 % below the 1.8 V value.

.. list-table:: dc, iout_ua (sinks / sources)
   :header-rows: 1

   * - Corner, temp
     - 1.2 V
     - 1.8 V
     - 1.95 V
   * - tt, -40 C
     - 0.9508 / 0.9650
     - 0.9561 / 0.9694
     - 0.9571 / 0.9703
   * - tt, 27 C
     - 0.9770 / 0.9859
     - 0.9810 / 0.9893
     - 0.9819 / 0.9901
   * - tt, 125 C
     - 0.9126 / 0.9169
     - 0.9155 / 0.9193
     - 0.9161 / 0.9198
   * - ss, -40 C
     - 0.8510 / 0.8651
     - 0.8555 / 0.8687
     - 0.8563 / 0.8693
   * - ss, 27 C
     - 0.8717 / 0.8805
     - 0.8749 / 0.8832
     - 0.8755 / 0.8838
   * - ss, 125 C
     - 0.8162 / 0.8207
     - 0.8184 / 0.8226
     - 0.8189 / 0.8230
   * - ff, -40 C
     - 1.0901 / 1.1049
     - 1.0969 / 1.1106
     - 1.0982 / 1.1117
   * - ff, 27 C
     - 1.1262 / 1.1353
     - 1.1317 / 1.1399
     - 1.1328 / 1.1409
   * - ff, 125 C
     - 1.0497 / 1.0537
     - 1.0536 / 1.0571
     - 1.0545 / 1.0578

Every operating point lay within 0.00035 % of its settled start-up. The
stretch row absolute_current (0.85 to 1.15 uA) is missed at ss, 125 C, where
the sinks read 0.816 uA at 1.2 V, and its highest value is 1.141 uA (sources
at ff, 27 C, 1.95 V). The lowest point that passes is the sinks at ss, -40 C,
1.2 V, with 0.851 uA.

.. list-table:: ngspice CPU time of the runs above (s)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Each run
   * - dc, 9 points a corner
     - 55
     - 59
     - 65
     - 5.3 to 8.3
   * - line, 3 points a corner
     - 91
     - 80
     - 80
     - 22.9 to 34.9

Together that is about 7.2 CPU minutes for the two rows at 36 points.

False states
------------

A plain operating point without a nodeset, run once at each of the 27 points
of the dc row with the same load, needed gmin stepping everywhere and then
reached the settled state at all of them. Operating points given a nodeset
with F pulled to ground, the M_C gate line at vdd or every PMOS gate line at
vdd also came back to the settled state at ss, -40 C, 1.2 V through gmin
stepping. The project test ``tests/test_benches.py`` therefore plants the
false state by forcing ngspice's transient operating point alone (``optran 0
0 0 100n 10u 0``) from a nodeset with the core off: 10 us is shorter than the
start-up, the run ends with the injectors still on (node sna at 1.2 V against
20 nV settled), and the comparison with the settled state fails. The same
operating point from the settled nodeset passes.

Hand comparisons
----------------

Line at ss, -40 C. The branch table of ``python -m
rusticbias.analysis.sizing`` at ss, -40 C, 1.2 V (run at commit bfce81f, and
equal to the output of the run that ``doc/sizing.rst`` reports) gives these
line figures, each the local slope at 1.2 V of the current named:

.. list-table::
   :header-rows: 1

   * - Branch
     - Line (%/V)
     - Reaches
   * - core diode
     - 5.2030
     - I_P
   * - Kx
     - 0.1478
     - I_P
   * - emitter feed
     - 0.0975
     - I_C
   * - first stage
     - 0.0000
     - none
   * - second stage
     - 0.0163
     - I_C
   * - summing
     - 0.1943
     - sinking outputs
   * - cascode bias, M_C
     - collapsed, no figure
     -

Their sum is 5.66 %/V for a sink and 5.46 %/V for a source. Weighted by the
I_P share of an output at ss, -40 C (0.706, from I_P 0.4091 uA and I_C
0.5102 uA in the weights table and 24 and 8 line fingers), the sum is
4.01 %/V for a sink and 3.81 %/V for a source.

.. list-table::
   :header-rows: 1

   * - Figure at ss, -40 C (%/V)
     - Sinks
     - Sources
   * - sizing script, sum of the branch figures at 1.2 V
     - 5.66
     - 5.46
   * - sizing script, weighted by the I_P share
     - 4.01
     - 3.81
   * - line bench, slope from 1.2 to 1.25 V
     - 2.17
     - 1.65
   * - line bench, slope from 1.5 to 1.95 V
     - 0.65
     - 0.53
   * - line bench, figure over 1.2 to 1.95 V
     - 0.817
     - 0.657

The hand sum is a slope at 1.2 V and reads 1.8 to 3.3 times the bench's
first step. Its largest term is the core diode, whose stack's
drain-side device the script places 0.1 mV above its saturation floor, and
the script leaves out g_mb, so its g_out reads high. The bench's figure over
the whole span is 5 to 8 times below the hand sum, because a quarter of the
change falls between 1.2 and 1.3 V and the slope above 1.5 V is 0.65 %/V
(sinks). The weighted hand sum for a sink, 4.01 %/V, lies just past the
row's 4 %/V, where the bench reads 0.817 %/V.

DC at tt, 27 C, 1.8 V. By hand one output is 1.0000 uA, with I_P and I_C at
the 0.5 uA that R_P and R_C were derived for. The reference alone,
settled and then solved (``studies nominal``), gave I_P 0.4919 uA and I_C
0.5029 uA, which the tile's weights turn into 0.9893 uA.

.. list-table::
   :header-rows: 1

   * - Output at tt, 27 C, 1.8 V
     - dc bench (uA)
     - Against 1.0000 uA by hand
     - Against 0.9893 uA from the reference alone
   * - sinks
     - 0.98104
     - -1.90 %
     - -0.84 %
   * - sources
     - 0.98930
     - -1.07 %
     - 0.00 %

The sources equal the reference-alone figure to its four digits. The sinks
read 0.84 % lower, and they are the only outputs that pass through the tile's
summing copies and its NMOS mirror.

Temperature, supply and cross-check benches
===========================================

The benches ``tempco``, ``tempco_card``, ``supply`` and ``crosscheck`` are
command benches of the same kind (``python -m rusticbias.analysis.benches
BENCH``), with the same load and the same start-up as ``dc``. Each prints one
figure per output, except ``supply``, which prints one figure per point.

Live-state checks
-----------------

A point that is swept away from a settled start-up must pass
``rusticbias.analysis.states.check_live``:

- |V(F) - V(E)| is 50 mV or less. Every false state of the prototype had F
  below E by 0.62 to 0.81 V, and a live block sits within about 1 mV.
- The current into the block's vdd pin (read through a 0 V source in series
  with the pin) is above zero and below twice the settled one. A runaway of
  the copies would pass a check for a positive current alone.
- The ngspice log of the solve holds no gmin or source stepping, because a
  solve that fell back on either has dropped the state it started from.

A point that fails is solved again from a start-up transient of its own at
its temperature, and that operating point must lie within 0.1 % of the new
start-up and pass the same checks, or the bench exits non-zero. In the
temperature benches the ceiling is twice the supply pin current settled at
27 C, because no start-up is run at the swept temperatures. At any one
corner and supply the pin current moved by 7.6 % at most from its 27 C value
over -40 to 125 C, so the ceiling stands 1.8 times or more above every live
point.

tempco and tempco_card
----------------------

1. A start-up transient at 27 C and the row's supply, which must have
   settled, and an operating point from its state as ``.nodeset``, which
   must agree with it within 0.1 % and pass the live-state checks.
2. Operating points at 50, 75, 100 and 125 C, and then at 0, -15 and -40 C,
   each from the node voltages of the point before it as ``.nodeset`` and
   each held to the live-state checks. Each is an ngspice run of its own,
   with the temperature set by ``option temp`` in the control block.
3. For each output, the largest |I(T) - I(27 C)| / I(27 C) over the eight
   temperatures, in percent. A sweep without its 27 C point or short of
   either end of -40 to 125 C fails.

``tempco_card`` runs the same steps with the card view of res_xhigh_po
(``rusticbias.analysis.card``) included ahead of the corner header. The body
factor of the card view reads ngspice's ``temper``, so it follows each
operating point's temperature. ``tests/test_card.py`` holds a 0.35 by 50 um
segment at tt, moved from 27 C to 125 C and -40 C inside one run, to the
kit card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C) within 0.1 %.
It read R(125 C)/R(27 C) = 0.78389 against 0.78386 and R(-40 C)/R(27 C) =
1.17764 against 1.17776.

We step outwards rather than sweep, because ngspice did not continue a
temperature sweep of the whole block. In a trial on the schematic of commit
0218208 at ss, 1.2 V, ``dc temp 27 -40 -1`` from the settled state fell back
on gmin stepping at every point from -7 C down (32 points) and took 219
CPU-seconds, and 5 C steps with ``itl2=500`` still needed it at 6 points
(101 s). Separate operating points took 1.2 s for a 25 C step, with no
fallback. A step of 50 C (27 C to -23 C) converged without a fallback too,
but took 6.4 s. Loading the models costs well under a second of each run
here, so the runs are not folded into one.

``tests/test_tempco.py`` runs the sweep at ss, 1.2 V. Every swept point was
reached from its neighbour, and the operating points at -40 and 125 C agreed
with start-ups of their own within 0.1 % on every output. A false state
planted at -15 C (the core held off by ngspice's transient operating point
alone, as in the dc bench's case) read F 0.43 V below E and a supply pin
current of -3.5 uA, and fails the live-state checks.

.. list-table:: temperature_drift and temperature_drift_card, deviation_pct (sinks / sources)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - tempco
     - tempco_card
   * - tt
     - 1.2
     - 6.59 / 7.00
     - 7.12 / 6.59
   * - tt
     - 1.8
     - 6.68 / 7.08
     - 6.96 / 6.46
   * - tt
     - 1.95
     - 6.70 / 7.09
     - 6.94 / 6.45
   * - ss
     - 1.2
     - 6.37 / 6.80
     - 6.91 / 6.34
   * - ss
     - 1.8
     - 6.45 / 6.87
     - 6.74 / 6.21
   * - ss
     - 1.95
     - 6.47 / 6.88
     - 6.72 / 6.20
   * - ff
     - 1.2
     - 6.79 / 7.18
     - 7.48 / 6.98
   * - ff
     - 1.8
     - 6.89 / 7.27
     - 7.32 / 6.86
   * - ff
     - 1.95
     - 6.91 / 7.28
     - 7.31 / 6.85

In the ngspice view every output falls towards 125 C and its worst point is
125 C; the sources drift most, 7.28 % at ff, 1.95 V. In the card view the
res_xhigh_po body rises in the cold, so I_C and the outputs fall towards
-40 C, and the sinks drift most, 7.48 % at ff, 1.2 V. Both rows are met on
the schematic with 0.72 and 0.52 points of margin. No point in either bench
needed a start-up of its own.

supply
------

A settled start-up at the point, an operating point from it that must agree
within 0.1 % and pass the live-state checks, and ``core_ua``, the supply pin
current less the four sourced currents.

Run: ``make test`` on the tree of commit 880d555, with the start-up's
line monitor and its copy of NG.

.. list-table:: core_current, core_ua (uA) at 1.8 V
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 4.271
     - 4.187
     - 4.097
   * - ss
     - 3.833
     - 3.738
     - 3.673
   * - ff
     - 4.893
     - 4.830
     - 4.699

The row (10 uA) is met with 4.53 uA at worst (ff, 27 C).

crosscheck
----------

Settled start-ups of the netlist under test and of the hand-written deck
``tests/cases/bias_generator_hand.spice`` at the same corner, temperature and
supply, and for each output |I(under test) - I(hand)| / I(hand) in percent.
The deck was typed by hand from the sizes file and the connection lists of
the reference and the tile, as one flat cell of kit devices with ``m=`` on
repeated fingers. The two netlists agree within 1.9e-5 % everywhere (4.95e-6
% at tt, 27 C, 1.92e-5 % at ss, -40 C and 1.09e-5 % at ff, -40 C), so the row
(5 %) is met on the schematic. ``tests/test_crosscheck.py`` plants a copy of
the hand deck whose summing diode has L = 8 um instead of 10 um: the sinks
then read 23.5 % apart and the sources stay within 0.5 %.

With the first design the fault ``rp_halved`` built R_P from two of its
four segments. The crosscheck then read 69.0 to 92.6 % on every output at
every point, and the tempco bench 8.84 to 10.39 %, so both
``hand_deck_agreement`` and ``temperature_drift`` caught it. With the core of
16 fingers of 20/2 um and K = 8 (five segments) the patch draws each segment
at half its length instead. The crosscheck reads 84.1 to 97.7 %, but the
drift stays at 4.02 to 6.24 %, inside 8 %, so the entry on
``temperature_drift`` stands in ``signoff/pending`` (run: ``signoff run
signoff/bias_generator.toml --only faults`` on the tree of commit 3ec0c19).

Hand comparisons
----------------

- Drift. The sizing script predicts -7.27 % in the ngspice view at ff,
  125 C and -6.87 % in the card view at ff, -40 C, both for the sources at
  1.8 V. The benches read -7.27 % (1.05705 against 1.13988 uA) and -6.86 %
  (1.06293 against 1.14124 uA) at the same points, in the same sense.
- Core current. At tt, 27 C every branch carries its design current of
  0.5 uA: the 1x diode, the Kx branch, the PNP feed and M_C, the cascode
  bias (8 stack units of the mirror's 8), the tail (2) and the second stage
  (4), the summing copy (28 I_P fingers and 4 I_C fingers over 16), and
  about 0.1 uA in the start-up chain. The start-up's line monitor takes one
  line finger's share (31 nA), and its copy of NG takes one mirror unit's
  62.5 nA, which its mirror repeats twice into the sense pair. That sums to
  4.194 uA, and the bench reads 4.187 uA (-0.2 %, ``make test`` on the tree
  of commit 880d555). ``tests/test_supply.py`` holds the two within 5 %.
- Cross-check. The bench is itself the second simulation.

Runs and CPU time
-----------------

Runs: ``signoff sim signoff/bias_generator.toml BENCH --corner C --schematic``
for each bench and corner, on the tree of commit e0e1356, and ``signoff run
signoff/bias_generator.toml --only faults`` on the same tree for the faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice CPU time of one run (s)
     - All runs (s)
   * - tempco and tempco_card
     - 18
     - 13.9 to 16.0
     - 266
   * - supply
     - 9
     - 5.5 to 6.9
     - 53
   * - crosscheck
     - 9
     - 4.5 to 5.7
     - 46

Mismatch, compliance and PSRR benches
=====================================

mismatch
--------

signoff runs the command once for each of the 40 fixed-seed samples of a
point, with mismatch switched on in its header (``MC_MM_SWITCH=1`` and the
sample's seed). A sample is an operating point, not a start-up:

1. The nominal settled state of the point is solved once for all its
   samples. The first sample to arrive takes a lock in a folder beside the
   sample folders, starts the block up with the same header but mismatch
   off, and checks its operating point against that start-up (0.1 %) and
   the live-state checks. It leaves the node voltages and the supply pin
   current there, and the other samples read them. signoff empties its
   build folder at every run, so no state outlives its run.
2. The sample's operating point is solved from that state as ``.nodeset``
   and held to the live-state checks, with the nominal supply pin current
   as the settled one. A sample that fails is solved again from a start-up
   of its own.
3. The ring pairs (I_k - I_k+1) / mean in percent, for the sinks and the
   sources each in a ring of four, are logged, and the largest |pair| is
   printed as ``pair_pct``.

signoff takes one value a sample for a row whose statistic is ``3sigma``,
and it voided a sample that printed the eight pairs. The largest pair of
each sample is therefore the printed figure, judged as its mean plus three
sigma. In a normal model with the sources at 0.75 of the sinks' spread that
statistic reads 1.03 times three sigma of the sinks' pairs, but over 40
samples it can read below the worst single pair, as it did here. ``python -m
rusticbias.analysis.samples`` reads the eight pairs that every sample logged
and holds each pair's own three sigma to 4 %. ``make test`` runs it after
``signoff run``, and ``signoff/pending`` names the tool's limit.

``tests/test_samples.py`` solves five samples at ss, -40 C, 1.8 V from the
nominal state and starts each of them up on its own. Every operating point
from the nominal state agreed with the sample's own start-up within 0.1 %,
and every one of the 360 samples below was solved from the nominal state
with no fallback.

.. list-table:: output_mismatch at 1.8 V, 40 samples a point (%)
   :header-rows: 1

   * - Corner
     - Temp (C)
     - signoff's figure, largest pair
     - Worst sink pair, 3 sigma
     - Worst source pair, 3 sigma
   * - tt
     - -40
     - 2.53
     - 2.73
     - 2.29
   * - tt
     - 27
     - 2.16
     - 2.32
     - 2.01
   * - tt
     - 125
     - 1.87
     - 1.90
     - 2.00
   * - ss
     - -40
     - 2.57
     - 2.79
     - 2.29
   * - ss
     - 27
     - 2.20
     - 2.36
     - 2.03
   * - ss
     - 125
     - 1.90
     - 1.94
     - 2.03
   * - ff
     - -40
     - 2.47
     - 2.66
     - 2.29
   * - ff
     - 27
     - 2.10
     - 2.25
     - 1.99
   * - ff
     - 125
     - 1.84
     - 1.85
     - 1.97

The row (4 %) is met on the schematic by every pair. Pooled over their four
pairs the sinks read 2.55 % and the sources 2.17 % at ss, -40 C, where the
sizing script's Pelgrom estimate at -40 C gives 2.75 % and 2.08 %.

compliance
----------

1. A settled start-up at 1.2 V and an operating point from it, held to the
   settled state and the live-state checks.
2. One ngspice run from that state as ``.nodeset`` sweeps each output's
   holding source in 50 mV steps from 0.6 V at the pin to 0.9 V and, in a
   second sweep, to 0.3 V, the other outputs held. A source's pin is vdd
   less its holder, so its holder steps the other way.
3. The first point of every sweep must equal the settled state within
   0.1 %, and every point must pass the live-state checks, the log of its
   own sweep included (each sweep echoes a mark so that the log splits).
   A point that fails would be solved from a start-up with that output held
   at its voltage.
4. For each output, the largest |I(V) - I(0.6 V)| / I(0.6 V) in percent.

The 16 sweeps of a point needed no gmin stepping and no start-up at any of
the nine points.

.. list-table:: output_compliance at 1.2 V (%, sinks / sources)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 1.70 / 1.07
     - 1.40 / 0.99
     - 1.20 / 0.97
   * - ss
     - 1.72 / 1.07
     - 1.42 / 0.99
     - 1.21 / 0.97
   * - ff
     - 1.65 / 1.07
     - 1.36 / 0.99
     - 1.18 / 0.97

Every sink is worst at 0.3 V and every source at 0.9 V, where the output
device has the least V_DS. The row (3 %) is met on the schematic with
1.72 % at worst.

Hand comparison. The operating point deck of the bench at 1.2 V, run at
commit e0e1356 with a print of ``@m...[gds]`` for each finger of isnk0 and
isrc0, gives the output conductance at 0.6 V. Over the 0.3 V step,
g_ds x 0.3 V / I reads:

.. list-table::
   :header-rows: 1

   * - Point
     - Sink g_ds (nS)
     - Sink, by hand
     - Sink, bench
     - Source g_ds (nS)
     - Source, by hand
     - Source, bench
   * - ss, -40 C
     - 46.0
     - 1.62 %
     - 1.72 %
     - 25.2
     - 0.87 %
     - 1.07 %
   * - tt, 27 C
     - 41.3
     - 1.27 %
     - 1.40 %
     - 25.8
     - 0.79 %
     - 0.99 %
   * - ss, 125 C
     - 28.4
     - 1.04 %
     - 1.21 %
     - 19.9
     - 0.73 %
     - 0.97 %

The bench reads 6 to 33 % above the small-signal figure, because each
output's g_ds rises towards the low-V_DS end of its sweep, which is where the
bench finds its worst point.

psrr
----

A settled start-up at 1.8 V, then one ngspice run that solves the operating
point from it as ``.nodeset``, checks it against the start-up (0.1 %) and the
live-state checks, and runs ``ac`` at 1 MHz with 1 V of AC on vdd. The
sources are held from vdd, so their holders carry the ripple as in the line
bench. The figure is -20 log10(|i_out| / I_out) for each output.

.. list-table:: psrr_1mhz at 1.8 V (dB, sinks / sources)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 13.71 / 23.01
     - 15.19 / 22.01
     - 16.67 / 21.70
   * - ss
     - 13.41 / 22.37
     - 14.99 / 21.78
     - 16.58 / 21.67
   * - ff
     - 14.27 / 23.36
     - 15.59 / 22.26
     - 16.89 / 21.78

The stretch row (30 dB) is missed everywhere, as the prototype's 17.7 dB
suggested. At tt, 27 C the rejection is flat at 44.4 dB (sinks) below about
100 Hz, has a corner near 1.6 kHz, falls through 30 dB between 6.3 kHz and
10 kHz and reads about 18.5 dB at 100 kHz.

Hand comparison at tt, 27 C, 1.8 V, against the DC slope of the outputs from
operating points at 1.79 and 1.81 V solved from the 1.8 V state (0.600 %/V
for the sinks, 0.517 %/V for the sources):

.. list-table::
   :header-rows: 1

   * - Figure
     - Sinks (dB)
     - Sources (dB)
   * - DC slope at 1.8 V
     - 44.43
     - 45.74
   * - ripple run at 10 Hz
     - 44.41
     - 45.72
   * - ripple run at 1 kHz
     - 42.79
     - 43.93

At 10 Hz the ripple run agrees with the slope within 0.02 dB, and
``tests/test_psrr.py`` holds it there within 0.1 dB. At 1 kHz, the frequency
the comparison was planned at, it reads 1.6 and 1.8 dB low, past the 1 dB
asked, because 1 kHz already lies near the corner. That miss is listed in
``signoff/pending``. The line bench's span figure at this point (0.664 %/V
for the sinks over 1.2 to 1.95 V) is no local slope, so the comparison uses
operating points at 1.8 V.

Runs and CPU time
-----------------

Runs: ``signoff sim signoff/bias_generator.toml BENCH --corner C --schematic``
(with ``--samples 40`` for mismatch) on the tree of commit e0e1356 with these
benches added, for each corner C.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice CPU time of one run (s)
     - All runs (s)
   * - mismatch
     - 360
     - about 1.4, and 5 to 6 for the sample that settles the nominal state
     - about 470
   * - compliance
     - 9
     - 19.5 to 24.3
     - 203
   * - psrr
     - 9
     - 4.9 to 6.5
     - about 50

Core of 16 fingers of 20/2 um with K = 8
========================================

The core now runs at about 3.1 nA a square (16 fingers of 20/2 um, K = 8,
R_P of 195.2 kOhm, 28 I_P and 4 I_C fingers a copy), against about 6 nA for
the first design (16 fingers of 10/2 um, K = 4, R_P of 145.0 kOhm, 24 and 8
fingers). Every branch keeps its 0.5 uA, so the amplifier, Cc, Rz and the
start-up are unchanged.

Runs: the first design's figures are those of ``.ci/run`` on a clean clone
of commit a5de6a9, and the new core's come from ``signoff run
signoff/bias_generator.toml --only spec`` on the tree of commit e7267d9.
Both are schematic items, and the worst point is given beside each figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - First design
     - New core
   * - line_sensitivity
     - 4 %/V
     - 0.987 (ff, -40 C, sinks)
     - 1.04 (ff, -40 C, sinks)
   * - temperature_drift
     - 8 %
     - 7.28 (ff, 1.95 V, sources)
     - 2.81 (ss, 1.95 V, sources)
   * - temperature_drift_card (stretch)
     - 8 %
     - 7.48 (ff, 1.2 V, sinks)
     - 2.31 (ss, 1.2 V, sinks)
   * - core_current
     - 10 uA
     - 4.53 (ff, 27 C)
     - 4.62 (ff, -40 C)
   * - output_mismatch, signoff's figure
     - 4 %
     - 2.57 (ss, -40 C)
     - 2.36 (ss, -40 C)
   * - output_mismatch, worst pair
     - 4 %
     - 2.79 (ss, -40 C, isnk2-isnk3)
     - 2.56 (ss, -40 C, isnk3-isnk0)
   * - output_compliance
     - 3 %
     - 1.72 (ss, -40 C, sinks)
     - 1.70 (ss, -40 C, sinks)
   * - startup_settling
     - 50 us
     - 32.62 (ss, -40 C, 1.2 V, 1 us)
     - 19.43 (ff, 27 C, 1.2 V, 1 us)
   * - startup_on
     - 0.5 uA
     - 0.816 (ss, 125 C, 1.2 V)
     - 0.766 (ss, -40 C, 1.95 V, 1 ms), a false state (below)
   * - startup_ripple
     - 1 %
     - 7.0e-6 (ff, 125 C, 1.95 V)
     - 2.4e-5 (tt, 27 C, 1.8 V)
   * - hand_deck_agreement
     - 5 %
     - 1.9e-5 (ss, -40 C)
     - 1.3e-4 (ss, 125 C)
   * - psrr_1mhz (stretch)
     - 30 dB
     - 13.41 (ss, -40 C, sinks)
     - 13.65 (ss, -40 C, sinks)
   * - absolute_current (stretch)
     - 0.85 to 1.15 uA
     - 0.816 to 1.141, 6 points outside
     - 0.871 to 1.153, 2 points outside (ff, -40 C, 1.95 V)
   * - CTAT loop phase margin (study)
     - 60 degrees
     - 72.5 ngspice, 73.0 card
     - 68.5 ngspice, 64.8 card (ss, -40 C, 1.2 V)

Every binding row that the first design met is met on the schematic by the
new core, but startup_on and startup_settling at ss, -40 C, 1.95 V with the
1 ms ramp pass a false state that the rows cannot see (below). The drift
keeps 5.2 points of margin in the ngspice view. The CPU time of a
start-up transient at ss, -40 C, 1.2 V rose from 4.1 s to 5.8 s. A core of
32 fingers of 10/2 um with K = 8 (the same W/L) took 10.2 s, and its sizing
run gave +1.93 % of drift by hand against -2.06 % here, so the 20/2 um
fingers were taken to keep ``.ci/run`` inside its hour.

.. list-table:: temperature_drift and temperature_drift_card of the new core, deviation_pct (sinks / sources)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - tempco
     - tempco_card
   * - tt
     - 1.2
     - 2.20 / 2.53
     - 1.63 / 1.22
   * - tt
     - 1.8
     - 2.29 / 2.60
     - 1.51 / 1.23
   * - tt
     - 1.95
     - 2.31 / 2.61
     - 1.49 / 1.24
   * - ss
     - 1.2
     - 2.38 / 2.73
     - 2.31 / 1.87
   * - ss
     - 1.8
     - 2.47 / 2.80
     - 2.20 / 1.78
   * - ss
     - 1.95
     - 2.48 / 2.81
     - 2.18 / 1.76
   * - ff
     - 1.2
     - 2.01 / 2.33
     - 2.01 / 1.46
   * - ff
     - 1.8
     - 2.12 / 2.42
     - 1.82 / 1.32
   * - ff
     - 1.95
     - 2.14 / 2.44
     - 1.79 / 1.30

The drift of the new core is bowed: in the ngspice view the outputs peak
near -15 C and fall to a minimum near 100 C, so the worst points lie inside
the range. The sizing script's hand figures, taken at -40, 27 and 125 C only,
match the bench there: -2.06 % for the sources at ff, 125 C, 1.8 V (the bench
reads -2.06 %, 1.11885 against 1.14241 uA) and +1.78 % in the card view at
ss, 125 C, 1.8 V (the bench reads +1.78 %, 0.90253 against 0.88677 uA). The
bench's worst at ff, 1.8 V falls at 100 C (-2.42 %).

False state after a slow ramp
-----------------------------

At ss, -40 C, 1.95 V the 1 ms ramp of the start-up bench ends in a state
that the 1 us ramp does not reach: the outputs read 0.766 uA (sinks) and
0.777 uA (sources) against 0.891 and 0.905 uA, flat to 1e-5 % over the last
50 us. Re-run with ``wrnodev`` at the end, the state has M_C off (mcg at
1.950 V), F at 2.560 V, 0.6 V above vdd, against E at 0.840 V, and the inner
nodes of the res_xhigh_po chain of R_C at +/-5e9 V. The kit's body expression
for res_xhigh_po raises the resistance with the voltage across it without
bound, so ngspice found a solution with the chain all but open, and the
amplifier then holds M_C off. It held for 3 ms more. With a largest step of
0.5 us or 5 us in place of the bench's 2 us the same run settles in the live
state, the first design settled there with both ramps, and a core of 32
fingers of 10/2 um with K = 8 did too. The start-up rows judge the outputs
only and pass this state, so it is listed in ``signoff/pending`` as
``rusticbias:study:startup_false_state``. The start-up bench has run with
reltol = 1e-4 from a discharged block (``uic``) since commit 03408c1, and in
``make test`` on that tree it read 0.891 uA (sinks) and 0.905 uA (sources)
at this point.
