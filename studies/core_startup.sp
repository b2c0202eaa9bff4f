* PTAT core alone, start-up from a supply ramp, Gear integration
.include point.spice
.include core.spice

Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Xcore vdd 0 pg pcb ptat_core
Xcopy ip pg vdd vdd current_reference_finger
Vip vdd ip 0.6

* uic starts the run from a discharged block. The operating point at vdd = 0 can put F thousands of volts below
* ground, a solution of the res_xhigh_po body expression, from which the start-up ends in a false state.
.option method=gear maxord=2 reltol=1e-4
.csparam tstop = {ramp + window}
.csparam tmax = {min(ramp / 20, 0.5u)}
.control
tran $&tmax $&tstop 0 $&tmax uic
wrnodev settled.ic
set numdgt=15
wrdata waves.dat i(vip)
.endc
.end
