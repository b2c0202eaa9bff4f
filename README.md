# rusticbias

rusticbias is a Python 3.11 library of analog cells for the SKY130 process. Each cell is a frozen dataclass whose widths, lengths, finger counts and nets are checked against the kit's rules when it is built. One cell object gives three views:

- a SPICE subcircuit for ngspice 45, made of the kit's device instances,
- a GDS layout drawn with gdstk on the kit's layers,
- an abstract LEF with the pins on their own metal and obstructions over the rest.

The devices are drawn by the library itself, because the kit's KLayout PCells do not load here. The central block will be `bias_generator`, a PTAT plus CTAT 1 uA current reference with start-up and a tile of four sinking and four sourcing outputs. So far the library holds the MOS primitives `Nfet` (nfet_01v8) and `Pfet` (pfet_01v8), the poly resistors `XhighPolyResistor` (res_xhigh_po) and `HighPolyResistor` (res_high_po), the MiM capacitor `MimCapacitor` (cap_mim_m3_1) and the vertical PNP `VerticalPnp` (pnp_05v5). The composites `CommonCentroidPair`, `MirrorArray`, `SelfCascode` and `BulkDrivenPair` are built from the MOS rows.

## Use

```python
from rusticbias.primitives import Nfet

sink = Nfet(name="sink", w=2.0, l=1.0, fingers=4, drain="out", gate="bias", source="vss", body="vss")
print(sink.spice())
sink.write_gds("sink.gds")
open("sink.lef", "w").write(sink.lef())
```

The body of a MOS primitive may be on its source's net, as here. The body tap row is then joined to the source track by a met2 strap past the row's end, and the port list names the net once. No other two terminals of a primitive may share a net.

A value that breaks a rule raises `CellError`, which names the field, the value and the rule:

```
Nfet: w = 0.415 breaks the rule: at least 0.42 um
```

## Poly resistors

A resistor is a row of straight segments of one kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um), joined in series by li1 at alternate ends, so no bend is extracted. A p-tap row under the segments is the body terminal.

| port | default name | function |
|---|---|---|
| plus | p | first segment, bottom end |
| minus | m | last segment, top end for an odd count and bottom end for an even one |
| body | b | substrate under the resistor |

The field `l` is the length of one segment's poly resistor marker (66/13), and Magic extracts exactly this value as the device's l. Magic reads the first 0.08 um of the marker at each end as contact, so its body layer is 0.16 um shorter than l and it adds the 0.16 um back when it writes l. Magic's P+ poly.1a width rule is checked on that shorter body, so we take 0.51 um as the shortest segment instead of the kit's 0.5 um.

The SPICE view uses the kit's width-specific subcircuits (for example sky130_fd_pr__res_xhigh_po_0p35 with L only), because those are the names Magic extracts. We write one instance per segment.

Note that ngspice 45 leaves the res_xhigh_po body flat over temperature, because its value is an expression of the voltage across it and the card's tc1 and tc2 are dropped. The res_high_po body is a plain model resistor and follows its card. The deck tests/cases/res_temperature.spice shows both.

## Capacitor and PNP

A `MimCapacitor` is drawn as capm over one met3 bottom plate, with a via3 array up to a met4 top plate. W and L run from 2 um to 30 um. A cell of several units places them side by side at the minimum capm spacing of 0.84 um and wires both plates in parallel, and its SPICE view repeats one instance per unit. No other met3 runs under the capacitors.

A `VerticalPnp` is a p+ emitter in an n-well base, with an n-tap ring as the base contact and a p-tap ring as the collector, all under the PNP marker (82/44). Only the kit's fixed sizes are drawn, W0p68L0p68 (0.4624 um2 of emitter) and W3p40L3p40. Magic picks the model by emitter area. The collector is the substrate, so it must be the block's ground vss, and any other collector net is refused.

| cell | port | pin layer |
|---|---|---|
| MimCapacitor | top (first in the SPICE view) | met4 |
| MimCapacitor | bottom | met3, on a strip below the capacitors |
| VerticalPnp | emitter | met1 over the emitter |
| VerticalPnp | base | met1 on the west side of the base ring |
| VerticalPnp | collector | met1 on the south side of the collector ring |

## Composites

The composites are built from the MOS rows and the primitives:

- `CommonCentroidPair`: two matched devices in an ABBA finger pattern.
- `MirrorArray`: a diode-connected reference and its copies with integer ratios, interdigitated about the row's centre.
- `SelfCascode`: two devices of one polarity in series under one gate, the source-side one in the linear region, for output resistance at low headroom.
- `BulkDrivenPair`: two matched PMOS devices whose separate n-wells are the inputs.
- `QuasiFloatingGate`: a MOS whose gate is coupled to the input through a MiM capacitor and held at a rail by a device in cut-off, bulk-driven as well by default.
- `BulkDrivenQfgPair`: two bulk-driven quasi-floating-gate PMOS devices on one source, the input stage of the bulk-driven quasi-floating-gate OTA.

```python
from rusticbias.composites import SelfCascode

sink = SelfCascode(name="sink_stack", polarity="n", drain_w=16.0, drain_l=4.0, source_w=2.0, source_l=4.0,
                   fingers=4, drain="out", gate="bias", source="vss", body="vss")
print(sink.spice())
sink.write_gds("sink_stack.gds")
```

| cell | ports |
|---|---|
| CommonCentroidPair | drain_a, drain_b, gate_a, gate_b, source, body (a net may be shared, for example gate_a = drain_a) |
| MirrorArray | one drain per ratio (the first is the reference, its diode), source, body |
| SelfCascode | drain, gate, source, body (the body may share the source's net) |
| BulkDrivenPair | drain_a, drain_b, gate, source, well_a, well_b (six distinct nets), and vss for its guard ring |
| QuasiFloatingGate | input, drain, source, body (the input when bulk-driven), rail |
| BulkDrivenQfgPair | input_a, input_b, drain_a, drain_b, source, rail |

### Pair and mirror

`CommonCentroidPair` draws two matched NMOS or PMOS devices, A and B, in one row of fingers in the pattern ABBA (two fingers each) or ABBAABBA (four fingers each). `MirrorArray` draws a diode-connected reference and any number of copies with integer ratios, for example (1, 4) or (1, 1, 1, 1, 1). Its unit is a slot of two fingers of half the unit width around a shared drain, and the slots are ordered so that each device's centroid lies on the centre of the row. Where more than one device has an odd count, every unit is split into two slots of a quarter of the unit width. A copy of another W or L than the reference is refused, because it drifts with temperature. Repeated units are repeated instances in the SPICE view.

Both rows end in a dummy finger at each side whose gate, drain and source are on the end column's net, so Netgen drops it. The body is a tap row along the bottom.

`rusticbias.checks.check_common_centroid` reads the gates back from a built GDS and fails when a device's centroid lies more than one gate pitch from the centre of the row.

The bench benches/mirror.sp feeds 1 uA into the reference of mirror_4to1 (ratios (1, 4), units W 12 um, L 6 um) and holds the output at 0.6 V. After extraction the `signoff run` on commit 3e9b88b measured these ratios (limit 3.88 to 4.12):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.99369 | 4.00703 | 4.01865 |
| ss | 3.98869 | 4.00291 | 4.01525 |
| ff | 3.99874 | 4.01119 | 4.02208 |

### Self-cascode stack

A `SelfCascode` is two devices of one polarity in series under one gate. The source-side device has the smaller W/L and works in the linear region, and the drain-side device sits in saturation above it. A stack whose drain-side W/L is not larger than the source side's is refused. Each device is a MOS row of its own with its body tap rows, the source-side row at the bottom and the drain-side row above it. The gate, the body and the inner node `mid` are joined by met2 straps past the left end of the rows. `mid` carries a met1 label without a pin, so extraction keeps its name, and no port may be called `mid`. W is per finger, and both devices have the same number of fingers.

The bench benches/selfcascode.sp measures selfcascode_n (4/2 over 4/8) after extraction. With the stack diode-connected at 1 uA, it prints V_X against the weak-inversion value U_T ln(1 + S_top/S_bottom), where U_T follows the simulated temperature. A copy of the stack on the same gate and a single 4/8 nfet_01v8 on a 4/8 diode at 1 uA are swept from 0.3 to 0.9 V at the output, and the ratio of their current changes is compared with the small-signal estimate g_ds,top g_ds,bottom / (g_m,top + g_mb,top + g_ds,top + g_ds,bottom) / g_ds,single. Its constants come from an operating point of the deck tests/cases/selfcascode_op.spice at tt, 27 C, which gives 0.8981.

| figure | -40 C | 27 C | 125 C | row |
|---|---|---|---|---|
| V_X (tt) | 57.6 mV | 71.3 mV | 92.2 mV | |
| V_X over the weak-inversion value, all corners | 1.77 to 1.79 | 1.71 to 1.72 | 1.67 | 0.8 to 1.25, pending |
| stack change over single change, all corners | 0.876 to 0.882 | 0.886 to 0.891 | 0.894 to 0.898 | |
| the same over 0.8981, all corners | 0.975 to 0.983 | 0.986 to 0.992 | 0.996 to 1.000 | 0.9 to 1.1 |

At 1 uA the stack runs in moderate inversion, so V_X lies well above the weak-inversion value. The 4/2 over 4/8 stack changes only about 11 % less than a single 4/8 device, and a single 4/8 device in place of the stack would read 1.11 against the estimate. The cell selfcascode_n_wide has the sizes of the feasibility study's sink stack, 64/4 over 8/4, as four fingers of 16 um over four of 2 um. A schematic run of these sizes as single kit devices changed 0.68 % at tt, 27 C, where a single 8/4 device changed 4.58 %.

### Bulk-driven pair

`BulkDrivenPair` draws two matched PMOS devices whose n-wells are their inputs, for a bulk-driven input stage. Each device is split into two halves, and each half sits in an n-well of its own with its own n-tap row. The four equal wells are placed in A B B A order at the kit's n-well spacing of 1.27 um, so both devices share one centroid. Device B's tracks run across the gap between the two inner wells, and device A's drain and well run on two met1 buses below the rows. We use four equal wells rather than one wide well for B, because a wide well would hold B's inner fingers further from a well edge than any of A's, and the well proximity effect would then shift the two devices apart. The finger count is per device and must be even. Each half row ends in dummies as above.

`rusticbias.checks.check_separate_wells` merges the n-well of a built GDS and fails unless it falls into the expected number of pieces, each holding exactly one p-diffusion and at least one n-tap.

The bench benches/bulk_driven.sp biases device A of bulk_pair (four fingers of 5/1 per device) at 100 nA, with its source and well at vdd and its drain at vdd - 0.6 V. The gate voltage for 100 nA is found from a sweep in the same run. It measures g_m and g_mb by AC analysis, and the slope factor n from the gate voltages at 1 and 10 nA, with U_T taken at the simulated temperature. In weak inversion g_mb/g_m = n - 1, and the row bulk_driven_gmb asks for (g_mb/g_m)/(n - 1) between 0.7 and 1.4. After extraction it measured these ratios, so the row is pending:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.345 | 0.597 | 0.804 |
| ss | 0.342 | 0.594 | 0.803 |
| ff | 0.349 | 0.600 | 0.805 |

g_mb/g_m itself stays between 0.28 and 0.29. The kit's pfet_01v8 card gives a 5/1 finger an nfactor of about 1.8, which steepens the gate slope but not the body coefficient. Below 27 C the 1 to 10 nA decade already bends towards moderate inversion as well (n is 1.81 at -40 C).

### Quasi-floating gate

The capacitor's met4 top plate is the floating gate and the met3 bottom plate hangs on the driven input. The bench benches/qfg.sp holds the input-to-gate gain at 10 kHz to C_c / (C_c + C_gate + C_par) (row qfg_coupling, 0.95 to 1.05) and the high-pass corner to the off device's resistance and ngspice's gmin in parallel over C_total (row qfg_corner, 0.8 to 1.25). doc/qfg.rst gives the layout, the ports and the figures at every corner, and says where gmin rather than the off device sets the corner.

## Blocks

`CurrentReference` (current_reference) holds the PTAT core, the CTAT loop, the cascode bias and the start-up. Its bias lines are ports: pg (the I_P gate line), mcg (the M_C gate line) and pcb (the PMOS cascode bias). `DistributionTile` (distribution_tile) copies the sum of the two currents into four sinks and four sources. The summing copies, source_ip_fingers line fingers on pg and source_ic_fingers on mcg, feed a diode-connected 12/10 um NMOS through a PMOS cascode on pcb. The diode and the four sinks are one `MirrorArray` of equal units, and each sourcing output is the same pair of line copies without a cascode. On each line the summing copy and the four sources are repeated single-finger instances in the centred order ABCDE...EDCBA, so all five share one centroid. The tile decouples each line with MiM units of its own, pg, mcg and pcb to vdd and the NMOS line (sum) to vss. `BiasGenerator` (bias_generator) holds one reference and one tile. None of the three blocks has a layout yet, so each gives its SPICE view and refuses `write_gds` and `lef` with a `CellError`.

| port | cells | function |
|---|---|---|
| vdd, vss | tile, generator | supply and ground |
| pg, mcg, pcb | tile | the reference's bias lines |
| isnk0 to isnk3 | tile, generator | 1 uA into the pin |
| isrc0 to isrc3 | tile, generator | 1 uA out of the pin |

The tile refuses a sink shorter than 6 um or smaller than 120 um2, a PMOS copy of another W or L than the line's, an odd finger count on a line, and sources of less than 320 um2 over both lines. The generator refuses a tile whose sizes differ from its reference's. The weights and line sizes are read from rusticbias/blocks/reference_sizes.toml.

The sign-off judges `bias_generator` at schematic level until its layout is drawn (`layout = ""` in signoff/bias_generator.toml), so each of its rows has a schematic item, ROW/schematic. The bench benches/startup.sp ramps vdd in 1 us or 1 ms and runs 200 us more with Gear integration, reltol = 1e-4, abstol = 10 pA and vntol = 10 uV, sinks held at 0.6 V and sources at vdd - 0.6 V from vdd (a source held from ground would feed the block through its junctions while vdd is low). `python -m rusticbias.analysis.post startup` then prints, for every output, settle_us (the time from the ramp's end until the output stays above 90 % of its final value), final_ua and ripple_pct (peak-to-peak over the last 50 us over the final value). The project's own row startup_ripple holds ripple_pct at 1 % or less, because an output that rings about its final value can pass the 90 % rule. An output that never came up prints 1e9 for its settling time and ripple, so every start-up row fails with it. The bench benches/startup_cycle.sp powers a settled block down and up again. After a start-up and 100 us at its level, the supply falls in 10 us to 0 V, 0.3 V, 0.5 V and then 0.75 V, stays there for 20 us and returns in 1 us each time, with 60 us at its level after each return, and last falls to 0.7 V for 5 us. The last two are brown-outs that leave the core at 1 to 3 % of its current at ss, -40 C, 1.2 V. `python -m rusticbias.analysis.post cycle` prints, for every output and fall, settle_us (from the end of the return until the output stays above 90 % of the value it held before the first fall) and before_pct (the output at the start of the return over that value). The project's row startup_cycle holds settle_us to the 50 us of startup_settling at every corner, supply and temperature. The unit test tests/test_crossings.py runs benches/startup.sp with a 1 us ramp at ff with res and cap at high, a crossing that the sign-off corners leave out, at 1.95 V and -40, 27 and 125 C, and holds every output to the limits of startup_on and startup_ripple. Every start-up transient of the project, in the benches and the studies, starts from a discharged block (`tran ... uic`), because the operating point at vdd = 0 can put the top of R_C thousands of volts below ground, a solution of the res_xhigh_po body expression from which the start-up ends in a false state. The faults startup_monitor_tied (the start-up's second sense device with its gate on vdd, so that the sense node is pulled down whenever ng is up, whatever the I_P line carries) and startup_copy_open (the mirrored copy of ng drains into a net of its own instead of the sense node) are caught by the project's row startup_cycle_cold, which holds startup_cycle at ss, -40 C, 1.2 V alone. The faults startup_net_open (the injectors drain into a net of their own) and startup_injector_shrunk (both injectors 0.42/19 um) are caught by the project's rows startup_on_cold and startup_settling_cold, which hold startup_on and startup_settling at ss, -40 C, 1.2 V alone, so that each fault repeats two start-ups rather than 54. The fault rp_halved (each segment of R_P drawn at half its length) is caught by hand_deck_agreement. With the core of 16 fingers of 20/2 um and K = 8 its drift stays within 8 %, so its second entry, on temperature_drift, stands in signoff/pending.

### Sizing and studies

`python -m rusticbias.analysis.sizing` is the hand analysis of the reference. It fits device constants from short ngspice runs on the kit's models at tt, ss and ff and -40, 27 and 125 C, prints the headroom table of the plan, the headroom and saturation margin of every branch and its line figure at ss, 1.2 V, -40 C and 125 C and at ff, 1.95 V, 125 C, derives R_P, R_C and Rz, takes the weights from simulated I_P(T) and I_C(T) in both views of res_xhigh_po, estimates the mismatch, and writes rusticbias/blocks/reference_sizes.toml. The chosen device sizes are the block `DESIGN` in the script, and the file is never edited by hand. `make test` runs the script with `--check`, which fails with a diff when the committed file is stale.

`python -m rusticbias.analysis.studies STUDY` runs the reference's studies from the decks in studies/, one folder per run under build/studies:

| study | what it runs | report |
|---|---|---|
| core_line | the PTAT core alone, settled at 16 supplies from 1.2 V to 1.95 V | doc/core_line.rst |
| startup | the reference with the tile as its load, 1 us and 1 ms ramps at four points, and at 125 C in the card view | doc/ctat_loop_gain.rst |
| loop | the CTAT loop's gain by Tian's double injection at node F, and a 10 mV supply step, at 18 points in both views | doc/ctat_loop_gain.rst |
| nominal | the sizing script's hand prediction against the schematic at tt, 27 C, 1.8 V, and the saturation margins at ss, -40 C, 1.2 V | doc/sizing.rst |

Every operating point and AC run of the studies starts from the settled state of a start-up transient at the same corner, temperature and supply, and fails when it leaves that state by more than 0.1 %, because the block has false DC solutions. The sign-off benches dc and line of the bias generator (`python -m rusticbias.analysis.benches dc|line`, command benches) follow the same rule: dc solves its operating point from the settled state as .nodeset, and line steps the supply by 50 mV inside one transient that begins with the start-up. The command benches below (`python -m rusticbias.analysis.benches BENCH`) complete the rows that a schematic can be held to:

| bench | figure | method |
|---|---|---|
| tempco | deviation_pct | a settled start-up at 27 C, then operating points at 50, 75, 100 and 125 C and at 0, -15 and -40 C, each solved from the point before it as .nodeset |
| tempco_card | deviation_pct | the same, with the card view of res_xhigh_po |
| supply | core_ua | the supply pin current less the four sourced currents, at the settled operating point |
| crosscheck | difference_pct | settled start-ups of the netlist under test and of the hand-written deck tests/cases/bias_generator_hand.spice |
| mismatch | pair_pct | one run a sample: an operating point of the sample from the nominal settled state, which the first sample of each point solves for all of them; the largest of the eight ring pairs (I_k - I_k+1) / mean |
| compliance | deviation_pct | at 1.2 V, each output's pin swept in 50 mV steps from 0.6 V to 0.9 V and to 0.3 V inside one run from the settled state |
| psrr | psrr_db | AC with 1 V on vdd at 1 MHz from the settled operating point at 1.8 V |

Every swept point must pass the live-state checks of `rusticbias.analysis.states.check_live`: |V(F) - V(E)| within 50 mV, a supply current above zero and below twice the settled one, and no gmin or source stepping in its log. A point that fails is solved again from a start-up transient of its own, and the bench exits non-zero if it still fails. doc/benches.rst gives the method and the figures. The card view (`rusticbias.analysis.card.card_header`) puts the model card's tc1 and tc2 on every res_xhigh_po body, which ngspice 45 drops. Its factor reads ngspice's `temper`, so it also follows a temperature set inside a run. Its subcircuits must come before the kit's includes, because ngspice keeps the first definition of a subcircuit.

## Matched arrays

The block's layout is organised by matching, and three array cells set every output current. Each takes its devices from the block itself, so its SPICE view instances the block's own cells under the block's instance names and nets.

| cell | class | devices | area (um2) |
|---|---|---|---|
| line_array | `LineArray(reference, tile)` | every PMOS on pg and mcg but the start-up's line monitor: the 1x diode, the emitter feed, M_C, the tile's summing copies and its four sources | 15157 |
| stack_array | `StackArray(reference)` | every NMOS self-cascode unit on ng: both mirror stacks, the cascode-bias sink, the tail and the second-stage sink | 10259 |
| sink_array | `SinkArray(tile)` | the tile's summing diode and its four sinks | 2536 |

A quarter of each device's fingers is spread along the upper half of the array, and the lower half is the upper half turned about the centre, so every device has its centroid on the array's centre. The line and sink arrays use slots of two fingers around a drain with the sources shared, and the stack array a source-side and a drain-side row in each half. Every row has a dummy at each end, and each array has one ring (an n-tap ring in one n-well for the lines). The common source and body is fed at the array's centre through a met2 spine and a met3 pin, and every other net leaves through a met2 column and a met2 pin above the ring. `rusticbias.checks.check_array_centroid` reads the gates back from a built GDS and fails a device whose centroid lies more than one gate pitch from the centre, and `rusticbias.checks.well_edge_margins` gives each PMOS device's distance to its well edge. A finger count that cannot split into equal halves, or a finger too tall for the tap rows under the row's tracks, is refused. doc/layout.rst gives the patterns, the wiring and the rail drops by hand.

Six more cells hold the block's other device groups, so that every device of the block except the MiM capacitors stands in exactly one layout cell.

| cell | class | devices | area (um2) |
|---|---|---|---|
| kx_array | `KxArray(line)` | the Kx PMOS, in one n-well on its source with a p-tap ring, its fingers as far from the well edge as the line array's (3.96 um) | 8711 |
| ctat_amplifier | `CtatAmplifier(reference)` | the input pair (ABBA with dummies), the two loads and the second stage | 445 |
| cascodes | `CascodeArray(reference, tile)` | the PMOS cascodes on pcb and the cascode-bias diode | 1132 |
| resistors | `ResistorFrames(reference)` | R_P, R_C and Rz, each in a p-tap frame of its own | 1206 |
| ctat_pnp | `PnpCell(reference)` | the PNP, its base strapped to its collector | 14 |
| startup | `StartUp(reference)` | the pull-up chain as series fingers on shared diffusion, the sense pair, the line monitor and its diode, the copy of the NMOS line with its mirror, the inverters, the hold of the injector signal, the injectors and the preset gates | 5951 |

A cell of NMOS and PMOS draws each kind in its own ring and joins their shared nets with met3 tracks above the rings. A cell's ports are the nets that a device outside it or a port of the block also uses.

`rusticbias.routing` draws the arrays' wiring: straight tracks on li1, met1, met2 and met3, via stacks between any two of them at the kit's enclosures, and pins and labels. It refuses a track of zero length, a diagonal or too narrow one, and any other layer.

## Guard rings and well ties

Every matched group sits in its own closed tap ring, so that substrate noise and minority carriers reach its devices alike. `CommonCentroidPair`, `MirrorArray`, `BulkDrivenPair` and `BulkDrivenQfgPair` draw their ring by default (`ring=False` leaves it to a `GuardRing` around them). The ring is tap of one licon row (0.41 um), with licons, li1, mcons and met1 all the way round, and stands 0.4 um outside the group's implants, which clears psdm.1 and nsdm.1. Its met1 pin runs along the bottom side.

| group | ring | net |
|---|---|---|
| NMOS | p-tap | the group's body, which is the substrate (vss) |
| PMOS sharing a well | n-tap in an n-well that fills the ring | the group's body (the well, normally vdd) |
| PMOS in wells of their own | p-tap outside the wells | vss |

`GuardRing` puts a ring around any placed cell and brings the inner cell's ports out. It refuses a ring whose net would short the substrate or the well to another net. `WellTie` is a strip of p-tap or of n-tap in n-well with its contacts and a met1 rail, sized by `length` and `net`.

Each matched group marks its own extent with a rectangle and the text `matched_group NAME ptap` (or `ntap`) on the comment layer 83/44, which DRC and LVS leave alone. The mark is drawn whether or not the ring is, so a stripped ring is still seen. `python -m rusticbias.checks.rings GDS...` finds every mark and fails a group that no closed ring of the right tap encloses whole. It prints a line for each group and exits non-zero on any failure or on a file it cannot read. `make test` runs it on every built cell, and the fault `guard_ring_stripped` builds mirror_4to1 without its ring and expects it to fail.

signoff's LVS does not run on a cell whose schematic has no device, so the well tie test cells stand in the pending list, and a unit test follows each tie from its met1 pin through mcon, li1 and licon to its tap instead.

## Latch-up taps

Every MOS row (the primitives and the composites alike) has its body tap row below the diffusion. The kit's latch-up rules LU.2 and LU.3 ask for every point of diffusion to lie within 15 um of the centre of a tap licon of the opposite type, so a finger taller than the bottom row can reach (13.56 um for Nfet and Pfet) gets a second tap row above its gate tracks, joined to the first by a met2 strap. A finger too tall for both rows is refused with the largest width that draws, 27.04 um for Nfet and Pfet and a little less in the composites, whose rows carry more tracks. Wider devices are drawn as more fingers.

`rusticbias.checks.latchup_misses` reads a built GDS and lists every piece of diffusion out of reach of a tap of the opposite implant, with p-taps reaching only outside the n-well and n-taps only inside it.

## Commands

| command | what it does |
|---|---|
| `make` | makes a virtual environment in .venv and writes build/gds, build/spice and build/lef for every cell of the sign-off list |
| `make test` | builds, runs the unit tests, the ring check and the sizing script with `--check`, then `signoff run signoff/bias_generator.toml`, and then `python -m rusticbias.analysis.samples`, which holds each ring pair's 3 sigma to 4 % from the pairs that every mismatch sample logged, because signoff judges one value a sample |
| `make ring-check` | builds and runs the ring check on every built GDS |

Models are loaded from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.

## Tools

The project needs Python 3.11, ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, as well as `signoff`, the sign-off command installed on the machine. `signoff run signoff/bias_generator.toml` runs the kit's DRC, Magic and Netgen LVS, extraction, the LEF check and the benches of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. Every package named in the requirements (gdstk among them) is served by the registries here, so none is replaced.

## Layout

| path | contents |
|---|---|
| rusticbias/ | the library (`tech`, `cell`, `geometry`, `routing`, `primitives`, `composites`, `rings`, `blocks`, `checks`, `analysis`, `views`, `spice`, `catalog`) |
| studies/ | ngspice decks of the reference's studies |
| benches/ | ngspice decks of the specification's benches |
| signoff/bias_generator.toml | the sign-off configuration, its list of cells, benches and fault entries |
| signoff/bias_generator.limits.toml | the specification, copied unchanged from the project lock |
| signoff/pending | every row, cell, view, fault and study not met or not built yet |
| tests/ | unit tests, with their inputs in tests/cases |
| tests/faults/ | deliberate test bugs, as patches that `signoff run` applies to a copy; tests/test_faults.py dry-runs each against the sources with no fuzz, so a patch whose context has moved fails in the unit tests |
| doc/ | design notes |
