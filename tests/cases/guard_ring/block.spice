two nfets beside the comparator
* ----------------------------------------------------------------------
* block.spice                      a pair of nfets and the comparator
* ----------------------------------------------------------------------
* The comparator's own .subckt is appended from its schematic netlist.

.subckt block vin vramp az az_b out out_b vdd vss
XM1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
x1 vin vramp az az_b out out_b vdd vss comparator
.ends
