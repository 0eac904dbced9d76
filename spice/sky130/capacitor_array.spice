* ----------------------------------------------------------------------
* capacitor_array.spice            unit-capacitor array test structure
* ----------------------------------------------------------------------

.subckt capacitor_array top a b vss
* top plate first
XC1 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC5 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC6 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC7 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC8 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* ring of dummy units, both plates on vss
XC9 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC10 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC11 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC12 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC13 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC14 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC15 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC16 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC17 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC18 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC19 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC20 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC21 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC22 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC23 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC24 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends
