a hold capacitor whose width cannot be read
* ----------------------------------------------------------------------
* unreadable_width.spice           W written as a word
* ----------------------------------------------------------------------

.subckt tie a hold vdd vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 a a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XC1 hold vss sky130_fd_pr__cap_mim_m3_1 W=four L=4 m=1
.ends
