* current reference start-up from a supply ramp, Gear integration
.include point.spice
.include reference.spice
.include load.spice

Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Xref vdd 0 pg mcg pcb current_reference
Xload vdd 0 pg mcg pcb ip ic tile_load
Vip vdd ip 0.6
Vic vdd ic 0.6

* uic starts the run from a discharged block. The operating point at vdd = 0 can put F thousands of volts below
* ground, a solution of the res_xhigh_po body expression, from which the start-up ends in a false state.
.option method=gear maxord=2 reltol=1e-4
.csparam tstop = {ramp + window}
.csparam tmax = {min(ramp / 20, 0.5u)}
.control
tran $&tmax $&tstop 0 $&tmax uic
wrnodev settled.ic
set numdgt=15
wrdata waves.dat i(vip) i(vic) v(mcg) v(pg) v(pcb)
.endc
.end
