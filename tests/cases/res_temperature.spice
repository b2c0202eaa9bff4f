res_xhigh_po and res_high_po, 50 um by 0.35 um, at -40, 27 and 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* 50 mV across each resistor, r1 and substrate at ground
Vxhigh xhigh 0 dc 0.05
XRxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
Vhigh high 0 dc 0.05
XRhigh high 0 0 sky130_fd_pr__res_high_po_0p35 l=50

.control
option temp=-40
op
let xhigh_r = -0.05 / i(Vxhigh)
let high_r = -0.05 / i(Vhigh)
echo "xhigh_cold = $&xhigh_r"
echo "high_cold = $&high_r"

option temp=27
op
let xhigh_r = -0.05 / i(Vxhigh)
let high_r = -0.05 / i(Vhigh)
echo "xhigh_room = $&xhigh_r"
echo "high_room = $&high_r"

option temp=125
op
let xhigh_r = -0.05 / i(Vxhigh)
let high_r = -0.05 / i(Vhigh)
echo "xhigh_hot = $&xhigh_r"
echo "high_hot = $&high_r"
.endc
.end
