* xhigh_4s_l20 (XhighPolyResistor), written by rusticbias
.subckt xhigh_4s_l20 p m b
XR0 p joint1 b sky130_fd_pr__res_xhigh_po_0p35 L=20
XR1 joint1 joint2 b sky130_fd_pr__res_xhigh_po_0p35 L=20
XR2 joint2 joint3 b sky130_fd_pr__res_xhigh_po_0p35 L=20
XR3 joint3 m b sky130_fd_pr__res_xhigh_po_0p35 L=20
.ends xhigh_4s_l20
