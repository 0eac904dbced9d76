pair of nfets with a finger count that is not a number
* ----------------------------------------------------------------------
* unreadable_fingers.spice         an nfet line with nf=two
* ----------------------------------------------------------------------

.subckt pair d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=two m=1
.ends
