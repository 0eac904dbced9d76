MiM bottom plates through two levels of subcircuits
* ----------------------------------------------------------------------
* plates.spice                     supply plates under renamed ports
* ----------------------------------------------------------------------
* top: one 4 x 4 on vss, and 3 copies of half
* half: 2 x 3 on its ground port twice, 5 x 5 on its power port,
* and plates on a signal and on an inner node that are not counted

.subckt top a vdd vss
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
x1 a vss vdd half m=3
.ends

.subckt half p ground power
XC1 p ground sky130_fd_pr__cap_mim_m3_1 W=2 L=3 m=2
XC2 ground p sky130_fd_pr__cap_mim_m3_1 W=2 L=3 m=1
XC3 p inner sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XC4 p power sky130_fd_pr__cap_mim_m3_1 W=5u L=5u m=1
XM1 p p power power sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
