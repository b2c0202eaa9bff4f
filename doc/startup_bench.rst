Start-up bench of the bias generator
====================================

``benches/startup.sp`` ramps vdd from 0 V in 1 us or 1 ms and runs 200 us
more with Gear integration, with every sink held at 0.6 V and every source at
vdd - 0.6 V. ``python -m rusticbias.analysis.post startup`` prints, for each
of the eight outputs, the time from the ramp's end until the output stays
above 90 % of its final value, the final value, and the peak-to-peak over the
last 50 us over the final value. The largest time step is half the ramp, at
most 2 us, and reltol is ngspice's default. A run then takes 8 to 23 s of
CPU. With reltol = 1e-4, a run at ss, 125 C, 1.2 V with a 1 ms ramp took 119 s
at a largest step of 0.5 us and 23 s at 2 us, and a run at ss, -40 C, 1.2 V
with a 1 us ramp took 21 s at 50 ns and 8 s at 0.5 us, which moved its
settling time from 32.14 us to 32.48 us and its final value by 0.03 %.

Results on the schematic
------------------------

Run: ``signoff sim signoff/bias_generator.toml startup --corner X --schematic``
for tt, ss and ff at commit 7731a55. Each row holds at every one of the 18
points of its corner (both ramps, 1.2, 1.8 and 1.95 V, -40, 27 and 125 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest settling (us)
     - Least final output (uA)
     - Largest ripple (%)
   * - tt
     - 29.15 (-40 C, 1.2 V, 1 us ramp)
     - 0.913 (125 C, 1.2 V)
     - 3.3e-06
   * - ss
     - 32.62 (-40 C, 1.2 V, 1 us ramp)
     - 0.816 (125 C, 1.2 V)
     - 3.5e-06
   * - ff
     - 26.55 (27 C, 1.2 V, 1 us ramp)
     - 1.050 (125 C, 1.2 V)
     - 7.0e-06

Every 1 ms ramp had settled by the end of the ramp. The limits are 50 us,
0.5 uA and the project's own 1 %.

The start-up faults, each planted in a copy by ``signoff run``, are caught at
the schematic items. With the start-up net opened the outputs end at 2e-6 to
1.1e-4 uA at every point, and ``startup_on`` fails. With both injectors shrunk
to 0.42/19 um the core still starts, but 18 of the 54 points settle later than
50 us (106.3 us at ff, 27 C, 1.2 V), and ``startup_settling`` fails.

Start-up against its budget
---------------------------

The budget is the sense delay, plus the injector pulse, plus the slewing of
Cc over the M_C line's remaining swing at the tail current, plus the core's
own recovery after the injectors let go (C_pg over g_m1 (1 - T), from the
sizing script). We compare it with the start-up bench at ss, -40 C, 1.2 V
with a 1 us ramp, the slowest point of the first design.

The sense delay and the injector pulse come from a transient of the whole
block at that point, run once with the dc bench's deck and the buffered sense
signal sna written out (ngspice 45, trees of commits a5de6a9 and e7267d9):
sna rose past 0.6 V 5.5 us after the ramp in both designs and fell back at
18.4 us (first design) and 21.9 us (new core) after the start of the run.

.. list-table::
   :header-rows: 1

   * - Term at ss, -40 C, 1.2 V
     - Source
     - First design (us)
     - New core (us)
   * - sense delay, ramp end until sna rises
     - block transient
     - 5.5
     - 5.5
   * - injector pulse, until sna falls
     - block transient
     - 11.9
     - 15.5
   * - slewing of Cc (19.8 pF) over about 12 mV at the tail's 0.10 uA
     - hand calculation
     - 2.3
     - 2.3
   * - recovery of the core within 10 %
     - sizing script (36.2 pF, 7.13 uS for the new core)
     - not computed
     - 11.7
   * - budget
     -
     - 19.7 without the recovery term
     - 35.0
   * - start-up bench, outputs above 90 % for good
     - ``startup_settling`` at this point
     - 32.62
     - 12.37

For the first design the bench read about 13 us more than the budget without a
recovery term: after the injectors let go the cascode bias line pcb settled
slowly through a bias branch that has run out of headroom, and I_P followed
it. For the new core the budget with the recovery term reads almost three
times the bench, because the bench asks only that each output stays above
90 % of its final value, and the outputs of the new core overshoot through the
injector pulse and never fall back below that line. Its slowest point is
19.43 us at ff, 27 C, 1.2 V with the 1 us ramp, well inside the budget.
