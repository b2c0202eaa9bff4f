Matched arrays
==============

The bias generator's layout is organised by matching. Every device that must
match another stands in one array with it, so the 1x diode stands inside the
pattern of its copies and the summing diode inside its sinks. Three array cells
set every output current, and each is signed off alone before the block places
them.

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
-------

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
------

Inside a row, li1 straps bring every diffusion column down to one met1 track
per net below the row, and every gate up to one met1 track per gate net
above it. Each net other than the rail has a met2 column beside the rows, and
every track of that net runs out to its column in met1. The columns carry on
over the ring and end in met2 pins above it. The rail (vdd in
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
-----------------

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

Sign-off
--------

Each array is in the sign-off list with test cells of other sizes: three for
the line array (10/4 um, 16/0.5 um and 2.5/16 um fingers in six rows), two for
the stack (4/2 over 0.5/4 um, and 20/1 over 2/2 um with an odd unit count in
each half) and two for the sinks (24/6 um and 8/15 um). With one array alone
in the list, ``signoff run`` took 7, 5 and 5 s for DRC and 2, 2 and 1 s for
LVS on ``line_array``, ``stack_array`` and ``sink_array``.

Routing
-------

``rusticbias.routing`` draws straight horizontal or vertical tracks on li1,
met1, met2 and met3, via stacks between any two of them, and pins and labels.
A via stack puts one cut on each level and a landing pad on every layer it
passes, with the kit's end enclosure along the track and its side enclosure
across it, grown where needed to the layer's least area. A track of zero
length, a diagonal one, one narrower than its layer's width, one without a
named net and one on any other layer are refused.
