* ----------------------------------------------------------------------
* capacitor_array.spice            unit-capacitor array test structure
* ----------------------------------------------------------------------

.subckt capacitor_array top a b vss
* top plate first
XA1 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA2 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA3 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA4 top a sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB1 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB2 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB3 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB4 top b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* ring of dummy units, both plates on vss
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends
