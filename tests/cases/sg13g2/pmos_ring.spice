pmos of two fingers inside an n+ ring on vdd
* ----------------------------------------------------------------------
* pmos_ring.spice                  one sg13_lv_pmos, ng=2
* ----------------------------------------------------------------------

.subckt pmos_ring d g s vdd
XM1 d g s vdd sg13_lv_pmos w=2u l=0.5u ng=2 m=1
.ends
