CTAT loop gain and start-up of the reference
============================================

The CTAT loop of ``CurrentReference`` is the two-stage amplifier, M_C and R_C.
Its poles are the first-stage output, the M_C gate line (with its decoupling
and the gates of every M_C copy in the tile) and node F, where R_C meets its
parasitics. It is Miller-compensated from the M_C gate line to the first-stage
output by Cc, eleven 30 by 30 um cap_mim_m3_1 units (about 20 pF), in series
with Rz, eleven 36.34 um segments of res_high_po (408 kOhm at tt, 27 C).

Method
------

Every run uses the reference with the whole ``DistributionTile`` as its load,
sinks held at 0.6 V and sources at vdd - 0.6 V, so the M_C and I_P lines carry
all their copies and decoupling. A start-up transient (1 us ramp, 200 us, Gear
integration) settles each point first, and the AC and step runs start from
its state through ``.nodeset``. Each fails when its operating point differs
from the settled state by more than 0.1 %.

- Loop gain: Tian's double injection at node F, between M_C's cascode and the
  amplifier input that senses F (``studies/ctat_loop_gain.sp``), 40 points a
  decade from 10 Hz to 1 GHz. The phase margin is 180 degrees plus the phase
  of the return ratio where its magnitude first falls through 0 dB.
- Step: vdd rises by 10 mV in 100 ns at 10 us, and the M_C gate line is
  watched for 100 us (``studies/ctat_step.sp``). A loop that rings on would
  show in its last 20 us.
- Card view: the same runs with the model card's tc1 and tc2 on every
  res_xhigh_po body (``rusticbias.analysis.card``), which ngspice 45 drops.

Phase margin
------------

Run: ``python -m rusticbias.analysis.studies loop`` at commit e7267d9, with the
core of 16 fingers of 20/2 um and K = 8. Every one of the 36 points shows 60
degrees or more.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Supply (V)
     - Gain (dB)
     - Crossover (kHz)
     - Phase margin, ngspice view (deg)
     - Phase margin, card view (deg)
   * - tt
     - -40
     - 1.2 / 1.95
     - 64.5 / 65.2
     - 425 / 455
     - 69.5 / 70.6
     - 66.0 / 67.4
   * - tt
     - 27
     - 1.2 / 1.95
     - 62.6 / 63.0
     - 162 / 166
     - 83.6 / 84.5
     - 83.6 / 84.5
   * - tt
     - 125
     - 1.2 / 1.95
     - 58.5 / 58.7
     - 69 / 70
     - 76.5 / 77.3
     - 77.1 / 77.9
   * - ss
     - -40
     - 1.2 / 1.95
     - 69.2 / 70.4
     - 385 / 414
     - 68.5 / 69.3
     - 64.8 / 65.9
   * - ss
     - 27
     - 1.2 / 1.95
     - 67.5 / 68.0
     - 147 / 152
     - 83.8 / 84.7
     - 83.9 / 84.7
   * - ss
     - 125
     - 1.2 / 1.95
     - 63.5 / 63.7
     - 66 / 67
     - 81.5 / 82.3
     - 82.3 / 83.0
   * - ff
     - -40
     - 1.2 / 1.95
     - 58.9 / 59.3
     - 460 / 493
     - 71.8 / 73.1
     - 68.6 / 70.2
   * - ff
     - 27
     - 1.2 / 1.95
     - 56.8 / 57.1
     - 178 / 184
     - 84.0 / 85.1
     - 84.1 / 85.1
   * - ff
     - 125
     - 1.2 / 1.95
     - 50.6 / 50.8
     - 73 / 74
     - 72.5 / 73.4
     - 73.1 / 73.9

The gain and crossover columns are those of the ngspice view; the card view
differs from them by 0.3 dB and 3 % at most. The worst margin is 68.5 degrees
in the ngspice view and 64.8 degrees in the card view, both at ss, -40 C,
1.2 V. The first design (16 fingers of 10/2 um, K = 4) kept 72.5 and 73.0
degrees at worst, at ff, 125 C, 1.2 V (run at commit b06caa6). The new core
carries the same branch currents through an M_C of twice the gate (16 fingers
of 20/2 um), and in the cold its crossover moved up towards node F's pole,
from 308 to 385 kHz at ss, -40 C, 1.2 V. At every point the
M_C gate line moved by 0.04 to 0.29 mV after the 10 mV step and stayed within
0.01 uV over the last 20 us, so no point rings.

Choice of Rz
------------

This study sets Rz. The second stage (two fingers of 4/0.15 um at 0.25 uA)
runs at g_m/I of about 14 /V, and the sizing script puts Rz at 1.45 / g_m at
tt, 27 C (408 kOhm, g_m Rz from 1.07 to 2.02 over the corners), which gives
72.5 degrees or more at every point in both views. The prototype's window of
2.5 to 3 times 1/g_m held only for its own second stage. At 2.75 / g_m
(774 kOhm) the margin fell to 45.1 degrees (ngspice view) and 40.8 degrees
(card view) at ss, -40 C, 1.95 V, because the first stage then sees Rz rather
than Cc above a few kHz and the loop gain flattens before node F's pole, as in
finding 16 of the design review.

Start-up
--------

The start-up budget is the sense delay, the injector pulse and the slewing of
Cc over the M_C line's remaining swing at the tail current over Cc (2 x 0.5 uA
/ 8 = 0.125 uA into 20 pF, 6 mV/us). The preset ties the M_C gate line to the
I_P gate line and the Miller capacitor's node to the amplifier's mirror node,
so the loop needs to slew only the 10 to 20 mV between the two lines' final
values, about 3 us, after the injectors let go.

Run: ``python -m rusticbias.analysis.studies startup`` on the tree of commit
880d555, with the core of 16 fingers of 20/2 um and K = 8 and the start-up
that compares the line monitor with a copy of NG, beside the first design's run
at commit b06caa6. A current has settled when it stays within 10 % of its final
value. Each figure is counted from the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Supply (V)
     - View
     - I_P (uA)
     - I_C (uA)
     - I_P settles, 1 us ramp (us)
     - I_C settles, 1 us ramp (us)
     - First design: I_P settles, I_C settles (us)
   * - ss
     - -40
     - 1.2
     - ngspice
     - 0.441
     - 0.512
     - 27.5
     - 34.6
     - 35.1, 25.3
   * - tt
     - 27
     - 1.8
     - ngspice
     - 0.494
     - 0.503
     - 20.8
     - 27.9
     - 8.2, 22.1
   * - ff
     - 125
     - 1.2
     - ngspice
     - 0.575
     - 0.435
     - 19.4
     - 14.4
     - 19.6, 25.7
   * - ff
     - 125
     - 1.95
     - ngspice
     - 0.578
     - 0.435
     - 18.1
     - 19.3
     - 10.2, 15.1
   * - ff
     - 125
     - 1.2
     - card
     - 0.575
     - 0.547
     - 19.4
     - 17.1
     - 19.6, 28.7
   * - ff
     - 125
     - 1.95
     - card
     - 0.578
     - 0.547
     - 18.1
     - 17.7
     - 10.1, 13.2

With a 1 ms ramp both currents had settled by the end of the ramp at every
point of this study, and the final values agree with the 1 us ramp's to the
printed digit. The ripple over the last 50 us of every run is below 1.5e-5 %.
The slowest figure, 34.6 us for I_C at ss, -40 C, 1.2 V, is within the 50 us
of the start-up row. These figures count an overshoot as well, and the held
injector signal drives both currents above their final values for longer,
while the block's own start-up bench asks only that each output stays above
90 % and reads 14.57 us at worst for the outputs.
In the first design the slowest was 35.1 us for I_P at the same point, where
the injectors held the lines until about 19 us and I_P then climbed back as
the cascode bias line pcb settled through a bias branch that has run out of
headroom. The card view at 125 C, where the margin was thin in the
prototype, settles within 19.4 us.
