* PTAT core alone, start-up from a supply ramp, Gear integration
.include point.spice
.include core.spice

Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Xcore vdd 0 pg pcb ptat_core
Xcopy ip pg vdd vdd current_reference_finger
Vip vdd ip 0.6

.option method=gear maxord=2 reltol=1e-4
.csparam tstop = {ramp + window}
.csparam tmax = {min(ramp / 20, 0.5u)}
.control
tran $&tmax $&tstop 0 $&tmax
wrnodev settled.ic
set numdgt=15
wrdata waves.dat i(vip)
.endc
.end
