three levels of subcircuits with a photodiode and a capacitor
* ----------------------------------------------------------------------
* hierarchy.spice                  nested instances, multipliers, primitives
* ----------------------------------------------------------------------
* top: 1 nfet, 2 pfet fingers, and 3 copies of stage
* stage: 2 nfets, 1 pfet, and one leaf
* leaf: 1 nfet of 2 fingers, and 1 pfet

.subckt top a b vdd vss
XD1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2 m=1
x1 a b vdd vss stage m=3
.ends

.subckt stage a b vdd vss
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
X1 a b vdd vss LEAF
.ends

.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends
