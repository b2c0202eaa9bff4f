Sizing of the current reference
===============================

``python -m rusticbias.analysis.sizing`` is the hand analysis behind
``CurrentReference``. The device sizes are chosen in the script's ``DESIGN``
block. The script derives the three resistors and the tile's weights from
short ngspice runs on the kit's models, prints the analysis and writes
``rusticbias/blocks/reference_sizes.toml``. ``make test`` runs it with
``--check``, which fails when the committed file is stale.

The analysis starts from the headroom argument V_DD(min) = V_GS + V_DS (Low
Voltage Low Power Analogue Circuits Design, section 2.1, equation (1)): every
branch holds at most one gate-source drop and one saturation drop, and a
margin is V_DS - max(vdsat, 4 U_T) of a device fitted alone at its branch
current and at the V_DS that its neighbours leave. The figures below are those
of the run that wrote the sizes file of commit e7267d9, for the core of 16
fingers of 20/2 um with K = 8.

Headroom table
--------------

Diode-connected devices at 0.5 uA and W/L = 40, ss, -40 C. Every entry lies
within 10 mV of the plan's table, and the script fails otherwise.

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.15
     - 0.25
     - 0.35
     - 0.5
     - 1
     - 2
   * - pfet_01v8 V_SG (V)
     - 0.8142
     - 0.9384
     - 0.9893
     - 1.0172
     - 1.0429
     - 1.0624
   * - nfet_01v8 V_GS (V)
     - 0.6178
     - 0.6143
     - 0.5818
     - 0.5656
     - 0.5378
     - 0.5239

Derived values
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - From
     - Value
   * - R_P
     - (V_SG of the 1x diode - V_SG of the Kx PMOS) / 0.5 uA = (0.8330 - 0.7354) V / 0.5 uA
     - 5 x 38.26 um of res_high_po, 195.2 kOhm
   * - R_C
     - V_EB / I_C = 0.7234 V / 0.5 uA
     - 5 x 39.26 um of res_xhigh_po, 1446.8 kOhm
   * - Rz
     - 1.45 / g_m of the second stage (3.551 uS at 0.25 uA)
     - 11 x 36.34 um of res_high_po, 408.3 kOhm
   * - Weights
     - settled I_P(T) and I_C(T) at every corner, least worst drift over both views
     - 28 line fingers on the I_P line and 4 on the M_C line per output (I_P share 0.873, 1280 um2)

The weights are even, because the tile centres each line's copies. The drift
that the weights give by hand, from the settled currents at -40, 27 and
125 C and 1.8 V, is -2.06 % at worst in the ngspice view (ff, 125 C) and
+1.78 % in the card view (ss, 125 C), against 8 %. The first design (16
fingers of 10/2 um, K = 4, R_P of 145.0 kOhm, 24 and 8 fingers a copy) gave
-7.27 % and -6.87 %. The row itself is judged by the block's tempco bench
over the whole sweep.

Each weight run must settle, and the script stops when a run reads an I_P or
an I_C larger than the whole supply can drive through R_P or R_C. A core of
24 fingers with K = 8 once read 1.15 mA of I_C at tt, 125 C, a diverged solve
that the script took as a weight (``tests/test_sizing.py`` keeps that reading
as a case that must fail).

Saturation margins by hand
--------------------------

.. list-table::
   :header-rows: 1

   * - Point
     - Worst margin
     - Device
   * - ss, -40 C, 1.2 V
     - -122.7 mV
     - cascode-bias sink (the branch runs out of headroom and pcb falls to
       about 0.05 V, as the plan expects)
   * - ss, 125 C, 1.2 V
     - -12.2 mV
     - drain-side device of the amplifier's tail stack
   * - ff, 125 C, 1.95 V
     - +29.6 mV
     - drain-side device of the amplifier's tail stack

The first stage's input pair keeps +39.1 mV at ss, -40 C, 1.2 V. The tail
stack as a whole has 208 mV at ss, 125 C, 1.2 V in the schematic, but its
drain-side device has only 79 mV, under 4 U_T (137 mV). The loop's phase
margin and the start-up at that point are unaffected, but the shortfall is
listed in ``signoff/pending`` as ``rusticbias:design:tail_margin``.

The line figures that the script prints are local slopes at each point's own
supply. At ss, -40 C, 1.2 V the core diode branch reads 5.2 %/V there, because
the drain-side device of its stack sits at the edge of saturation. The core's
line figure over 1.2 V to 1.95 V, as the row reads it, is 0.97 %/V
(``doc/core_line.rst``).

Mismatch estimate
-----------------

Pairwise three sigma at -40 C from the kit's A_VT (3.36 mV um for nfet_01v8,
5.86 mV um for pfet_01v8), 3 sqrt(2) (g_m/I) A_VT / sqrt(W L): sinks of
12/10 um at 1 uA (g_m/I of 21.1 to 21.2 /V) 2.75 %, and sources of 1280 um2
1.47 %, both under the 3.2 % that leaves room for the scatter of a 40-sample
run against the 4 % row.

Start-up recovery of the core
-----------------------------

After the injectors let go, pg settles with the time constant C_pg / g_loop,
where g_loop = g_m1 (1 - T) and T = 1 / (1 + ln K) is the core's loop gain in
weak inversion. At ss, -40 C the 300 line fingers on pg (the 1x diode, the Kx
device, the PNP feed, the summing copy and the four sources, each at the 1x
diode's C_gg a finger) and four decoupling units put 36.2 pF on pg, g_loop is
7.13 uS, and the core comes within 10 % in 2.3 time constants, 11.7 us. The
start-up budget of ``doc/startup_bench.rst`` adds this term.

Against the schematic
---------------------

Run: ``python -m rusticbias.analysis.studies nominal`` at commit e7267d9,
after the sizing run. The schematic figures come from the reference alone,
settled by a start-up transient and then solved from that state.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 27 C, 1.8 V
     - Sizing script
     - Schematic
     - Difference
     - Tolerance
   * - I_P (uA)
     - 0.5000
     - 0.4943
     - -1.14 %
     - 3 %
   * - I_C (uA)
     - 0.5000
     - 0.5032
     - +0.65 %
     - 3 %
   * - one output (uA)
     - 1.0000
     - 0.9908
     - -0.92 %
     - 3 %
   * - reference supply current (uA)
     - 2.875
     - 2.901
     - +0.91 %
     - 10 %

The supply current of the schematic includes the start-up's pull-up chain
and sense device, which the hand sum leaves out, hence the wider tolerance.

.. list-table::
   :header-rows: 1

   * - Device at ss, -40 C, 1.2 V
     - Margin by hand (mV)
     - Margin in the schematic (mV)
   * - mn1 drain side
     - +30.3
     - +38.3
   * - mpk
     - +131.0
     - +77.1
   * - mpkc
     - +162.3
     - +232.0
   * - mnb drain side
     - -122.7
     - -73.6
   * - mpe
     - +277.4
     - +280.2
   * - ma1
     - +39.1
     - +103.7
   * - mt drain side
     - +163.9
     - +106.9
   * - ms2
     - +916.8
     - +918.4
   * - mk2 drain side
     - +30.3
     - +31.3
   * - mc
     - +254.4
     - +159.0
   * - mcc
     - -57.4
     - +41.1

Four devices agree within 30 mV. The other seven differ by 49 to 99 mV, all
in branches that hang on the collapsed cascode bias (mpk, mpkc, mnb, mc, mcc)
or on the amplifier's common mode (ma1, mt). By hand the bias branch carries
its full current with pcb at 0.050 V, where the schematic's bias branch limits
itself with pcb at 0.061 V and moves the nodes around it. This is listed in
``signoff/pending`` as ``rusticbias:study:sizing_margins``.
