* mim_pair (MimCapacitor), written by rusticbias
.subckt mim_pair top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=23 L=23
.ends mim_pair
