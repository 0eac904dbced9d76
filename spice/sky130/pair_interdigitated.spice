* ----------------------------------------------------------------------
* pair_interdigitated.spice        interdigitated pair test structure
* ----------------------------------------------------------------------

.subckt pair_interdigitated da db ga gb s vss
XA1 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XA2 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XA3 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XA4 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XB1 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XB2 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XB3 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XB4 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
* dummies at the row ends
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends
