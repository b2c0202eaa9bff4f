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

Run: ``signoff sim signoff/bias_generator.toml startup --corner X --schematic``
for tt, ss and ff on the tree of commit 6e7b545. Each row holds at every one of
the 18 points of its corner (both ramps, 1.2, 1.8 and 1.95 V, -40, 27 and
125 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest settling (us)
     - Least final output (uA)
     - Largest ripple (%)
   * - tt
     - 11.51 (-40 C, 1.2 V, 1 us ramp)
     - 0.969 (125 C, 1.2 V)
     - 2.0e-05
   * - ss
     - 14.13 (-40 C, 1.2 V, 1 us ramp)
     - 0.870 (125 C, 1.2 V)
     - 1.8e-05
   * - ff
     - 9.45 (-40 C, 1.2 V, 1 us ramp)
     - 1.111 (125 C, 1.2 V)
     - 2.2e-05

Every 1 ms ramp had settled by the end of the ramp. The limits are 50 us,
0.5 uA and the project's own 1 %.

Power cycles
------------

``benches/startup_cycle.sp`` starts the block from a discharged state, holds
the supply for 100 us, and then lets it fall in 10 us to 0 V, 0.3 V and
0.5 V in turn. The supply stays at each level for 20 us, returns in 1 us and
holds for 100 us before the next fall. The integration is the start-up
bench's, with a largest step of 0.5 us.
``python -m rusticbias.analysis.post cycle`` prints, for each output and
fall, the time from the end of the return until the output stays above 90 %
of the value that it held before the first fall, and that output at the start
of the return over the same value. Row ``startup_cycle`` holds the time to
50 us at every corner, supply and temperature.

Run: ``signoff sim signoff/bias_generator.toml startup_cycle --corner X
--schematic`` for tt, ss and ff on the tree of commit 6e7b545.

.. list-table::
   :header-rows: 1

   * - Corner
     - After 0 V (us)
     - After 0.3 V (us)
     - After 0.5 V (us)
   * - tt
     - 15.24 (27 C, 1.2 V)
     - 20.55 (-40 C, 1.2 V)
     - 17.98 (125 C, 1.2 V)
   * - ss
     - 12.44 (-40 C, 1.2 V)
     - 23.84 (-40 C, 1.2 V)
     - 19.43 (125 C, 1.2 V)
   * - ff
     - 19.64 (27 C, 1.2 V)
     - 17.48 (-40 C, 1.2 V)
     - 15.12 (125 C, 1.2 V)

Each figure is the slowest output at the slowest point of its corner, and
each slowest point is at 1.2 V. Before the return every output was at most
1.42 % of its held value after 0 V, and at most 1.03 % after 0.3 V. A 0.5 V
dip left the outputs at up to 0.86 % at -40 C, 1.20 % at 27 C and 6.56 % at
125 C, so at 27 and 125 C the core had not quite stopped, and the figure is
its recovery from a low current.

Faults
------

The start-up faults, each planted in a copy by ``signoff run``, are caught at
the project's rows at ss, -40 C, 1.2 V (``make test`` on the tree of commit
03408c1).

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
     - 96.62 us after the 1 us ramp
   * - ``startup_monitor_tied``, MSM's gate on vdd, so SN reads NG alone
     - ``startup_cycle_cold``
     - 80.41 us after a return

Start-up against its budget
---------------------------

The budget is the sense delay, plus the injector pulse, plus the slewing of
Cc over the M_C line's remaining swing at the tail current, plus the core's
own recovery after the injectors let go (C_pg over g_m1 (1 - T), from the
sizing script). We compare it with the start-up bench at ss, -40 C, 1.2 V
with a 1 us ramp, the slowest point of the bench.

The sense delay and the injector pulse come from the start-up bench's deck at
that point with SN and SNA written out (tree of commit 03408c1): SNA rose past
0.6 V 6.2 us after the ramp, SN fell past 0.6 V at 23.5 us and SNA fell past
0.6 V at 26.0 us after the start of the run.

.. list-table::
   :header-rows: 1

   * - Term at ss, -40 C, 1.2 V
     - Source
     - Time (us)
   * - sense delay, ramp end until SNA rises
     - block transient
     - 6.2
   * - injector pulse, until SNA falls, 2.5 us of it the hold after SN falls
     - block transient
     - 18.8
   * - slewing of Cc (19.8 pF) over about 12 mV at the tail's 0.10 uA
     - hand calculation
     - 2.3
   * - recovery of the core within 10 %
     - sizing script (36.2 pF, 7.13 uS)
     - 11.7
   * - budget
     -
     - 39.0
   * - start-up bench, outputs above 90 % for good
     - ``startup_settling`` at this point
     - 14.13

The budget reads almost three times the bench, because the bench asks only
that each output stays above 90 % of its final value, and the outputs
overshoot through the injector pulse and never fall back below that line.
