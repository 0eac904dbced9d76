* ----------------------------------------------------------------------
* switch_az.spice                  auto-zero switch test structure
* ----------------------------------------------------------------------

.subckt switch_az a b phase complement vss
XM3 a phase b vss sg13_lv_nmos w=0.6u l=0.25u ng=1
* half-size dummies, each tied to its side
XM4 a complement a vss sg13_lv_nmos w=0.3u l=0.25u ng=1
XM5 b complement b vss sg13_lv_nmos w=0.3u l=0.25u ng=1
.ends
