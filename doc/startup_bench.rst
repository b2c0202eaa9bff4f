Start-up benches of the bias generator
======================================

``benches/startup.sp`` ramps vdd from 0 V in 1 us or 1 ms and runs 200 us
more with Gear integration, reltol = 1e-4, abstol = 10 pA and vntol = 10 uV,
with every sink held at 0.6 V
and every source at vdd - 0.6 V. The run starts from a discharged block
(``uic``), because the operating point at vdd = 0 can put the top of R_C
thousands of volts below ground, a solution of the res_xhigh_po body
expression from which the start-up ends in a false state. With ngspice's
default abstol and vntol (1 pA, 1 uV) the 1 ms ramps at 125 C crawled
through vdd = 0.6 to 0.7 V for up to 600 CPU-s a run, and every figure
agreed with the looser tolerances within 0.5 us and 5e-5 of the outputs. A
vntol of 100 uV ended in a false state. ``python -m rusticbias.analysis.post
startup`` prints, for each of the eight outputs, the time from the ramp's end
until the output stays above 90 % of its final value, the final value, and
the peak-to-peak over the last 50 us over the final value. The largest time
step is half the ramp, at most 2 us.

Results on the schematic
------------------------

Run: ``signoff sim signoff/bias_generator.toml startup --schematic`` on the
tree of commit 880d555, for tt, ss and ff. Each row holds at every one of
the 18 points of its corner (both ramps, 1.2, 1.8 and 1.95 V, -40, 27 and
125 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest settling (us)
     - Least final output (uA)
     - Largest ripple (%)
   * - tt
     - 11.84 (-40 C, 1.2 V, 1 us ramp)
     - 0.969 (125 C, 1.2 V)
     - 2.9e-05
   * - ss
     - 14.57 (-40 C, 1.2 V, 1 us ramp)
     - 0.870 (125 C, 1.2 V)
     - 2.1e-05
   * - ff
     - 9.70 (-40 C, 1.2 V, 1 us ramp)
     - 1.111 (125 C, 1.2 V)
     - 2.1e-05

Every 1 ms ramp had settled by the end of the ramp. The limits are 50 us,
0.5 uA and the project's own 1 %.

Fast devices with high passives
-------------------------------

The sign-off corners pair fast devices with low passives. With high passives
the line current is at its least while the chain's current is at its
greatest, which is where a start-up with a fixed threshold fires while the
core runs. ``tests/test_crossings.py`` runs this bench's deck with a 1 us ramp
at ff with res and cap at high, 1.95 V, and holds every output to startup_on
and startup_ripple. On the tree of commit 880d555 the outputs read 0.842
to 0.852 uA at -40 C, 0.824 to 0.829 uA at 27 C and 0.819 to 0.821 uA at
125 C, with at most 1.4e-05 % of ripple, and settled within 1.62 us. The same
decks on the netlist of commit c089abf, before the sense compared the two
halves of the core, ended with 744 to 1985 % of ripple.

Power cycles and brown-outs
---------------------------

``benches/startup_cycle.sp`` starts the block from a discharged state and
holds the supply for 100 us. The supply then falls in 10 us to 0 V, 0.3 V,
0.5 V and 0.75 V in turn, stays at each level for 20 us, returns in 1 us and
holds for 60 us before the next fall. The last fall is to 0.7 V for 5 us. The
falls to 0.75 and 0.7 V are brown-outs that leave the core running at a few
percent of its current at ss, -40 C, 1.2 V. The integration is the start-up
bench's, with a largest step of 0.5 us. ``python -m rusticbias.analysis.post
cycle`` prints, for each output and fall, the time from the end of the return
until the output stays above 90 % of the value that it held before the first
fall, and that output at the start of the return over the same value. Row
``startup_cycle`` holds the time to 50 us at every corner, supply and
temperature.

Run: ``signoff sim signoff/bias_generator.toml startup_cycle --schematic`` on
the tree of commit 880d555.

.. list-table::
   :header-rows: 1

   * - Corner
     - After 0 V (us)
     - After 0.3 V (us)
     - After 0.5 V (us)
     - After 0.75 V (us)
     - After 0.7 V, 5 us (us)
   * - tt
     - 21.52 (27 C, 1.95 V)
     - 19.41 (-40 C, 1.95 V)
     - 17.99 (125 C, 1.2 V)
     - 3.70 (27 C, 1.2 V)
     - 11.66 (27 C, 1.2 V)
   * - ss
     - 22.61 (27 C, 1.95 V)
     - 21.13 (-40 C, 1.2 V)
     - 19.45 (125 C, 1.2 V)
     - 5.82 (27 C, 1.2 V)
     - 11.58 (27 C, 1.2 V)
   * - ff
     - 21.58 (27 C, 1.2 V)
     - 17.42 (-40 C, 1.95 V)
     - 12.58 (125 C, 1.2 V)
     - 2.42 (27 C, 1.2 V)
     - 10.77 (27 C, 1.2 V)

Each figure is the slowest output at the slowest point of its corner. Before
the return every output was at most 1.55 % of its held value after 0 V and
at most 1.05 % after 0.3 V. A 0.5 V fall left the outputs at up to 0.85 % at
-40 C, 1.20 % at 27 C and 6.56 % at 125 C. The brown-outs stop the core only
when it is cold: after 0.75 V the outputs read up to 1.53 % at -40 C, 14.6 %
at 27 C and 89 % at 125 C, and after 0.7 V for 5 us up to 3.69 %, 10.6 % and
60 %. At ss, -40 C, 1.2 V the brown-outs left the outputs at 0.20 to 1.00 %
(0.75 V) and 0.10 to 2.71 % (0.7 V), and the start-up brought them back in
2.44 to 2.98 us and 2.40 to 2.90 us.

Faults
------

The start-up faults, each planted in a copy by ``signoff run``, are caught at
the project's rows at ss, -40 C, 1.2 V (``make test`` on the tree of commit
880d555).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure
   * - ``startup_net_open``, both injectors drain into a net of their own
     - ``startup_on_cold``
     - outputs at 2.4e-6 to 2.0e-5 uA
   * - ``startup_injector_shrunk``, both injectors 0.42/19 um
     - ``startup_settling_cold``
     - 99.46 us after the 1 us ramp
   * - ``startup_monitor_tied``, MSM's gate on vdd, so SN is pulled down
       whenever NG is up
     - ``startup_cycle_cold``
     - not back within 60 us after 0, 0.5, 0.75 and 0.7 V, 47.46 us after
       0.3 V
   * - ``startup_copy_open``, the copy's mirror drains into a net of its own
     - ``startup_cycle_cold``
     - not back within 60 us after 0.75 V, 38.37 us after 0.3 V

Start-up against its budget
---------------------------

The budget is the sense delay, plus the injector pulse, plus the slewing of
Cc over the M_C line's remaining swing at the tail current, plus the core's
own recovery after the injectors let go (C_pg over g_m1 (1 - T), from the
sizing script). We compare it with the start-up bench at ss, -40 C, 1.2 V
with a 1 us ramp, the slowest point of the bench.

The sense delay and the injector pulse come from a copy of the start-up
bench's deck at that point with SN and SNA written out (tree of commit
880d555): SNA rose past 0.6 V 6.6 us after the ramp, SN fell past 0.6 V
at 23.3 us and SNA fell past 0.6 V at 25.6 us after the start of the run.

.. list-table::
   :header-rows: 1

   * - Term at ss, -40 C, 1.2 V
     - Source
     - Time (us)
   * - sense delay, ramp end until SNA rises
     - block transient
     - 6.6
   * - injector pulse, until SNA falls, 2.3 us of it the hold after SN falls
     - block transient
     - 18.0
   * - slewing of Cc (19.8 pF) over about 12 mV at the tail's 0.10 uA
     - hand calculation
     - 2.3
   * - recovery of the core within 10 %
     - sizing script (36.2 pF, 7.13 uS)
     - 11.7
   * - budget
     -
     - 38.6
   * - start-up bench, outputs above 90 % for good
     - ``startup_settling`` at this point
     - 14.57

The budget reads about 2.6 times the bench, because the bench asks only
that each output stays above 90 % of its final value, and the outputs
overshoot through the injector pulse and never fall back below that line.
