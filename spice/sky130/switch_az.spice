* ----------------------------------------------------------------------
* switch_az.spice                  auto-zero switch test structure
* ----------------------------------------------------------------------

.subckt switch_az a b phase complement vss
XM3 a phase b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1
* half-size dummies, each tied to its side
XM4 a complement a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1
XM5 b complement b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1
.ends
