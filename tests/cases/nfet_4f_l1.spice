* nfet_4f_l1 (Nfet), written by rusticbias
.subckt nfet_4f_l1 d g s b
XM0 s g d b sky130_fd_pr__nfet_01v8 W=2 L=1
XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=1
XM2 s g d b sky130_fd_pr__nfet_01v8 W=2 L=1
XM3 d g s b sky130_fd_pr__nfet_01v8 W=2 L=1
.ends nfet_4f_l1
