* ----------------------------------------------------------------------
* pair_interdigitated.spice        interdigitated pair test structure
* ----------------------------------------------------------------------

.subckt pair_interdigitated da db ga gb s vss
XMA1 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMA2 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMA3 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMA4 da ga s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMB1 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMB2 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMB3 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMB4 db gb s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
* dummies at the row ends
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends
