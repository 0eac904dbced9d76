nmos of two fingers inside a p+ ring on vss
* ----------------------------------------------------------------------
* nmos_ring.spice                  one sg13_lv_nmos, ng=2
* ----------------------------------------------------------------------

.subckt nmos_ring d g s vss
XM1 d g s vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends
