pair of nfets beside an inverter that the file does not define
* ----------------------------------------------------------------------
* undefined_subcircuit.spice       an instance of a missing subcircuit
* ----------------------------------------------------------------------

.subckt pair d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
x1 g d vdd vss inverter
.ends
