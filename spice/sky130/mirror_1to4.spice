* ----------------------------------------------------------------------
* mirror_1to4.spice                1:4 current mirror test structure
* ----------------------------------------------------------------------

.subckt mirror_1to4 in out s vss
* reference
XMR1 in in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* output
XMO1 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMO2 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMO3 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMO4 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* dummies at the row ends
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
.ends
