* ----------------------------------------------------------------------
* mirror_1to4.spice                1:4 current mirror test structure
* ----------------------------------------------------------------------

.subckt mirror_1to4 in out s vss
* reference
XR1 in in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* output
XO1 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XO2 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XO3 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XO4 out in s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* dummies at the row ends
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
.ends
