Current reference
=================

``CurrentReference`` is the core of the bias generator. It makes a PTAT
current I_P in a PMOS beta multiplier and a CTAT current I_C from V_EB of a
vertical PNP, and hands three bias lines to the distribution tile. Its SPICE
view is built from the library's primitives and composites, and every device
size comes from ``rusticbias/blocks/reference_sizes.toml``, which the sizing
script writes. The cell has no layout yet, so it is not in the sign-off list.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd
     - supply, 1.2 V to 1.95 V
   * - vss
     - ground, substrate and the PNP's collector
   * - pg
     - I_P gate line: a line finger (20/2 um) at this gate carries I_P / 16
   * - mcg
     - M_C gate line: a line finger at this gate carries I_C / 16
   * - pcb
     - PMOS cascode bias for the tile's summing copies

Circuit
-------

PTAT core
  The 1x diode MP1 (16 fingers of 20/2 um) sits on an NMOS self-cascode
  mirror MN1. The Kx PMOS MPK (K = 8, 128 fingers) has R_P (res_high_po) from
  vdd to its source and its body tied to that source, and is cascoded by
  MPKC (12 fingers of 10/0.25 um, gate pcb) into the diode-connected stack
  MN2. Every NMOS of the block that copies the NMOS line is a unit of one
  self-cascode stack, 16/8 um over 1/5 um, and the mirror and its diode are
  eight units each, so the tail, the second-stage sink and the cascode-bias
  sink are exact fractions of I_P. At 0.5 uA over 160 squares the diode runs
  at about 3.1 nA a square, half the density of the first design (16 fingers
  of 10/2 um with K = 4), and that took the worst drift on the schematic from
  7.28 % to 2.81 %.

Cascode bias
  A PMOS diode MPB (2/1 um) on eight stack units sets pcb. At ss, -40 C and
  1.2 V this branch runs out of headroom and pcb falls to about 65 mV, which
  still leaves MPK in saturation, because the cascodes are short devices with
  a low V_SG.

CTAT path
  MPE, a copy of MP1, feeds the W0p68L0p68 PNP at node E. A two-stage
  amplifier holds node F, the top of R_C (res_xhigh_po to vss), at V(E). Its
  NMOS input pair (two fingers of 10/0.5 um a side) works in weak
  inversion, with 2/0.15 um PMOS loads and a tail of two stack units. The
  second stage is a PMOS common source (two fingers of 4/0.15 um, four times
  a load) into four stack units, and it drives M_C (16 fingers of 20/2 um)
  and the tile's M_C copies. M_C reaches F through a cascode on pcb. The
  Miller network from the M_C gate line to the first-stage output is Cc
  (eleven 30 by 30 um cap_mim_m3_1 units, about 20 pF) in series with Rz of
  res_high_po, 1.45 times 1/g_m of the second stage (408 kOhm at tt, 27 C).

Decoupling
  Two 23 by 23 um MiM units sit on each of pg, mcg and pcb to vdd, and on the
  NMOS line to vss.

Start-up
  A chain of 100 pfet 0.42/1 um devices with their gates on vss and a copy
  of the NMOS line raise the sense node SN. The copy is an nfet 1/5 um on NG
  into a pfet 2/1 um diode, mirrored onto SN by two fingers of the same pfet.
  Two nfet of four 2/1 um fingers each pull SN down in series: MSD on NG
  and MSM on node PM, where a copy of the I_P line (two fingers of 10/2 um,
  the W/L of one line finger) feeds a diode-connected nfet 0.42/4 um. Two
  inverters buffer SN. The first drives the PMOS preset gates (SNB), and the
  second drives both injectors (nfet 0.42/2 um, on pg and on pcb) and the
  NMOS preset gates (SNA). The preset gates (12/0.5 um nfet, 24/0.5 um
  pfet) tie mcg to pg and the Miller capacitor's node Z to the amplifier's
  mirror node M1. SNA is pulled down by a 0.42/19 um nfet against the gate
  of two 20/10 um nfet, so the injectors fade out after SN falls and the
  PMOS preset gates always let go first.

The sense compares the two halves of the core. The pull-down follows the
I_P line's current and the copy follows what NG asks of the lines, so SN is
released only while the line carries its share of what NG sets. In a running
core MSM can sink about 76 times the monitor's 30 nA, against the chain's 5 to
160 nA and the copy's 0.12 to 0.14 uA. A core that is off, or that a
brown-out has left at a few percent of its current while NG keeps its charge,
has a line current far below its NG copy, and SN rises. The threshold is
therefore a fraction of the core's own current at every corner, and the chain is
needed only in a fully discharged block, where both copies carry nothing.
NG keeps much of its charge when the supply falls, because only the long NMOS
stacks discharge it, and the supply's return couples it up again. pg follows
vdd through its decoupling, so the line carries no current until the core
runs. The hold on SNA keeps the injectors on long enough to drive the core
past its final current even when NG starts high, so the core settles from
above as it does after a fresh start.

We preset node Z rather than the amplifier's output O1. O1 reaches Cc only
through Rz, with a time constant Rz Cc of about 8 us, so a preset of O1
left the capacitor at the wrong voltage and the loop then slewed for 40 to
60 us at 6 mV/us, the tail current over Cc. Tying Z charges Cc directly.

The injectors are driven from the buffered sense node rather than from SN
itself. With SN on their gates the inverters let the preset go before the
injectors at high supply (their threshold sits near vdd / 2), the M_C line was
released while the I_P line was still pulled low, and the 1.95 V points took
up to 67 us. The weak 0.42/2 um injectors also keep the I_P line from
overshooting, which was 10 to 260 uA through MP1 with 2/0.5 um injectors.

Studies
-------

The core's line figure is in ``doc/core_line.rst``, and the CTAT loop's
phase margin, its step response and the start-up transients are in
``doc/ctat_loop_gain.rst``. All three run with
``python -m rusticbias.analysis.studies``, and every operating point and AC
run starts from the settled state of a start-up transient at the same
corner, temperature and supply.
