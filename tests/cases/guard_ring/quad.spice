two pairs of nfets for the guard-ring check
* ----------------------------------------------------------------------
* quad.spice                       two instances of one pair
* ----------------------------------------------------------------------

.subckt quad d g vss
X1 d g vss pair
X2 d g vss pair
.ends

.subckt pair d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
