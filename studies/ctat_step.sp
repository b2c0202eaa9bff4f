* CTAT loop, M_C gate line after a 10 mV supply step, from the settled state
.include point.spice
.include reference.spice
.include load.spice
.include nodeset.spice

Vdd vdd 0 PWL(0 {vdd} 10u {vdd} 10.1u {vdd + 0.01})
Xref vdd 0 pg mcg pcb current_reference
Xload vdd 0 pg mcg pcb ip ic tile_load
Vip vdd ip 0.6
Vic vdd ic 0.6

.option method=gear maxord=2 reltol=1e-4
.control
op
wrnodev operating.ic
tran 0.02u 110u 0 0.1u
set numdgt=15
wrdata step.dat v(mcg) i(vic)
.endc
.end
