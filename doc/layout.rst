Layout cells
============

The bias generator's layout is organised by matching. Every device that must
match another stands in one array with it, so the 1x diode stands inside the
pattern of its copies and the summing diode inside its sinks. Three array cells
set every output current, and six more cells hold the remaining device groups.
Each is signed off alone, so that the block's floorplan only places them, adds
the MiM capacitors over them and wires them.

Matched arrays
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Rows
     - Area (um2)
   * - ``line_array``
     - every PMOS on pg and mcg: the 1x diode MP1, the emitter feed MPE and
       M_C (16 fingers each), the tile's summing copies and its four sources
       (28 fingers on pg and 4 on mcg each), all 20/2 um fingers
     - 4 of 54 gates
     - 131.2 x 115.5 = 15157
   * - ``stack_array``
     - every NMOS self-cascode unit on ng: MN1 and MN2 (8 units each), the
       cascode-bias sink MNB (8), the tail MT (2) and the second-stage sink
       MK2 (4), each unit 16/8 um over 1/5 um
     - 2 source-side and 2 drain-side rows of 17 gates
     - 154.3 x 66.5 = 10259
   * - ``sink_array``
     - the tile's summing diode and its four sinks, each 4 fingers of 3/10 um
     - 2 of 12 gates
     - 129.4 x 19.6 = 2536

The areas are those of the built cells (``python -m rusticbias build``),
rings and pins included.

Each array's SPICE view instances the block's own cells under the block's
instance names and nets (for example ``Xmp1 pg pg vdd vdd current_reference_line``),
so its devices are the block's devices of that group. ``tests/test_arrays.py``
flattens the bias generator's netlist, picks each group by its own rule (PMOS
with its gate on pg or mcg and its body on vdd, NMOS on ng with a self-cascode
middle node, NMOS on the tile's sum) and compares model, W, L and nets.

Pattern
~~~~~~~

The line and sink arrays are built from slots of two fingers around a shared
drain, with the sources shared between neighbouring slots. A quarter of each
device's fingers goes to the upper half of the array, spread evenly along it
and cut into rows, and the lower half is the upper half turned about the
array's centre, so that a finger at (x, y) has a finger of the same device at
(-x, -y). Every device on both lines, and the summing diode with each sink,
therefore has its centroid on the centre. The library's centroid check reads
the gates back from the built GDS and finds every device within 0.01 gate
pitch of the centre. Moving one slot of a source from the start of the outer
row to its end puts that source several pitches off, and the check fails it.

A self-cascode unit is one drain-side finger over one source-side finger.
Each half of ``stack_array`` holds a source-side row next to the centre and a
drain-side row outside it, in one device order, so each middle node runs
straight between them. The middle nodes differ from device to device, so the
drain-side diffusion breaks wherever the device changes. A device with an odd
number of units in a half takes one single-finger slot.

Every row has a dummy at each end. Where the end column is on the body net the
dummy shares its diffusion, and otherwise (the drain-side stack rows, which
end on a middle node) the dummy stands on its own island with all four
terminals on the body. Finger counts that cannot split into equal halves
(a line device not a multiple of 4 fingers, a stack with an odd unit count)
are refused, as is a finger too tall for the tap rows under the row's tracks.

Wiring
~~~~~~

Inside a row, li1 straps bring every diffusion column down to one met1 track
per net below the row, and every gate up to one met1 track per gate net
above it. Each net other than the rail has a met2 column beside the rows, and
every track of that net runs out to its column in met1. The columns carry on
over the ring, and a port's column ends in a met2 pin above it. A net that no
device outside the cell uses (a self-cascode's middle node, a fold of the
start-up chain) has no pin. The rail (vdd in
``line_array``, vss in the others) is the common source and body: its tracks
meet a met2 spine, 2 um wide, at x = 0, and a met3 lead, 1 um wide, feeds the
spine at y = 0 from a met3 pin left of the ring. The ring's met1 joins the lead
where the lead crosses it. Every net that a bench probes carries a met1 label
on each of its tracks.

The n-tap ring of ``line_array`` sits in an n-well that covers the whole
array, so the one well edge is outside the ring. The real fingers stand
3.96 um from it at the least (``rusticbias.checks.well_edge_margins`` on the
built cell), on the top side of the outer rows, where the top tap row and the
ring lie between them and the edge.

Rail drop by hand
~~~~~~~~~~~~~~~~~

Sheet resistances are the kit's Magic values: met1 and met2 0.125 ohm/sq,
li1 12.8 ohm/sq, via1 4.5 ohm a cut. A line finger carries I_out / 32 at the
most, 36 nA with the highest output of the schematic (1.153 uA), and we take
40 nA. A sink finger carries a quarter of its output, 0.29 uA.

``line_array``, 52 real fingers a row, 2.1 uA a row:

- Row rail, fed at its centre: the met1 track is 123.7 um long and 0.26 um
  wide, 476 sq or 59.5 ohm. With the current drawn evenly along it, the end
  sits I R / 8 = 2.1 uA x 59.5 ohm / 8 = 15.6 uV below the centre.
- Spine: 0.0625 ohm/um. The rail tracks sit at y = 3.75 and 32.01 um above
  the feed and -24.51 and -52.77 um below it. Upwards, 4.2 uA over 3.75 um and
  2.1 uA over 28.26 um give 1.0 and 3.7 uV. Downwards, 4.2 uA over 24.51 um
  and 2.1 uA over 28.26 um give 6.4 and 3.7 uV. The rows sit 1.0, 4.7, 6.4
  and 10.1 uV below the feed, 9.1 uV apart at the most.
- The via1 of each row carries 2.1 uA, 9.5 uV, the same in every row.
- A source column's li1 strap carries two fingers, 80 nA, except beside a
  dummy, where it carries one. The strap is 0.38 um below the diffusion and
  20 um along it, so a finger sees about (0.38 + 20 / 3) / 0.17 = 41 sq, 530
  ohm, and 42 uV against 21 uV beside the dummy.

Any two fingers of the array differ by 15.6 + 9.1 + 21 = 46 uV at the most,
under the 0.1 mV the floorplan allows.

``sink_array``, 10 real fingers a row, 2.9 uA a row:

- Row rail: 124.0 um of 0.26 um met1, 59.6 ohm, so 2.9 uA x 59.6 ohm / 8 =
  21.6 uV.
- Spine: the two rail tracks sit 6.19 um below and 2.43 um above the feed,
  2.9 uA over each gives 1.1 and 0.4 uV, 0.7 uV apart.
- Source strap: (0.38 + 3 / 3) / 0.17 = 8.1 sq, 104 ohm, so 60 uV for a
  column of two fingers against 30 uV beside a dummy.

Any two sink fingers differ by 21.6 + 0.7 + 30 = 52 uV at the most.

Other device groups
-------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Area (um2)
   * - ``kx_array``
     - the Kx PMOS MPK, 128 fingers of 20/2 um in four rows, body on its
       source s
     - 83.4 x 104.5 = 8711
   * - ``ctat_amplifier``
     - the input pair MA1 and MA2 (ABBA, 2 fingers of 10/0.5 um each), the
       loads ML1 and ML2 (2/0.15 um) and the second stage MS2 (2 fingers of
       4/0.15 um)
     - 22.8 x 19.5 = 445
   * - ``cascodes``
     - the Kx cascode MPKC and the M_C cascode MCC (12 fingers of 10/0.25 um
       each), the tile's summing cascode MCAS (24 fingers) and the
       cascode-bias diode MPB (2/1 um)
     - 22.2 x 51.0 = 1132
   * - ``resistors``
     - R_P (5 x 0.35/38.26 um res_high_po), R_C (5 x 0.35/39.26 um
       res_xhigh_po) and Rz (11 x 0.35/36.34 um res_high_po)
     - 25.8 x 46.8 = 1206
   * - ``ctat_pnp``
     - the PNP Q1 (W0p68L0p68)
     - 3.8 x 3.8 = 14
   * - ``startup``
     - the 100 pull-ups MPU0 to MPU99, the sense pair MSD and MSM (4 fingers
       of 2/1 um each, one row joined at SX), the line monitor MPM (2 fingers
       of 10/2 um) and its diode MNM, the copy of the NMOS line MNQ (1/5 um)
       with its diode MPQ and mirror MPO (2 fingers of 2/1 um), the inverters,
       the hold MCH (2 fingers of 20/10 um) with its pull-down MI2N, the
       injectors MIJ1 and MIJ2 and the preset gates MTN1, MTN2, MTP1 and MTP2
     - 74.1 x 80.3 = 5951

``kx_array`` draws the Kx fingers in two-finger slots turned about the centre,
as the line array does, in one n-well on s with a p-tap ring on vss outside it.
The well is drawn so that the nearest real finger stands 3.96 um from its edge,
the least distance of the line array's fingers from theirs, so the 1x diode and
the Kx device see the same well edge. The other sides of the well reach only as
far as the rows need.

A cell of more than one group (the amplifier and the start-up) draws each group
in its own ring, NMOS in a p-tap ring on vss and PMOS in an n-tap ring in one
n-well on vdd, places the groups side by side and joins a net that leaves more
than one group with a met3 track above them. The amplifier's pair stands in the
order ABBA with a dummy at each end. Rz stands in ``resistors`` and Cc is left
to the floorplan, which keeps the Miller network in the order o1, Rz, z, Cc,
mcg and puts Cc's bottom plate (met3) on mcg.

The start-up's pull-up chain is drawn as series fingers on shared diffusion.
Between two pull-ups the diffusion has no contact, so their gates stand at the
poly spacing, and only the ends of each row of 25 carry a contact. The rows are
joined at pu25, pu50 and pu75, and sn, the chain's end, is labelled on every
track that carries it.

Each resistor stands in a p-tap frame of its own on vss, with its own tap row
inside. R_C's lower end is on vss, so a met2 strap over the resistor joins that
end to the tap row. The PNP's base is strapped in met1 to its collector ring,
since the reference ties both to vss.

Every device of the block's netlist except the MiM capacitors stands in
exactly one of the nine cells (``tests/test_groups.py``).

Areas
-----

The nine cells take 45411 um2 with their rings, tracks and pins: 15157 for the
line array, 10259 for the stack array, 8711 for the Kx array, 5951 for the
start-up, 2536 for the sinks, 1206 for the resistors, 1132 for the cascodes,
445 for the amplifier and 14 for the PNP. The architecture estimated about
27000 um2 of devices without rings or tracks for this core (19000 um2 for the
first core and 8000 um2 more of line and Kx gate), and a block of 40000 to
50000 um2 with the capacitors placed over the arrays. The cells alone already
reach the lower end of that range, so the block will be near its upper end once
it is placed and wired.

Sign-off
--------

Each array is in the sign-off list with test cells of other sizes: three for
the line array (10/4 um, 16/0.5 um and 2.5/16 um fingers in six rows), two for
the stack (4/2 over 0.5/4 um, and 20/1 over 2/2 um with an odd unit count in
each half) and two for the sinks (24/6 um and 8/15 um). With one array alone
in the list, ``signoff run`` took 7, 5 and 5 s for DRC and 2, 2 and 1 s for
LVS on ``line_array``, ``stack_array`` and ``sink_array``. Each of the other
six cells has a test cell of other sizes beside it: 10/4 um fingers for the Kx
array, a pair of 4 fingers with an odd-fingered second stage, cascodes of 5
fingers, resistors of other widths and segment counts, the W3p40L3p40 PNP and a
start-up of 30 pull-ups. Alone in the list, ``kx_array``, ``ctat_amplifier``,
``cascodes``, ``resistors``, ``ctat_pnp`` and ``startup`` took 8, 6, 5, 5, 4 and
5 s for DRC and 3, 1, 1, 1, 1 and 1 s for LVS.

Routing
-------

``rusticbias.routing`` draws straight horizontal or vertical tracks on li1,
met1, met2 and met3, via stacks between any two of them, and pins and labels.
A via stack puts one cut on each level and a landing pad on every layer it
passes, with the kit's end enclosure along the track and its side enclosure
across it, grown where needed to the layer's least area. A track of zero
length, a diagonal one, one narrower than its layer's width, one without a
named net and one on any other layer are refused.
