thick-oxide nmos and pmos of two fingers, each inside its ring
* ----------------------------------------------------------------------
* thick_ring.spice                 one sg13_hv_nmos and one sg13_hv_pmos
* ----------------------------------------------------------------------

.subckt thick_nmos_ring d g s vss
XM1 d g s vss sg13_hv_nmos w=2u l=0.5u ng=2 m=1
.ends

.subckt thick_pmos_ring d g s vdd
XM1 d g s vdd sg13_hv_pmos w=2u l=0.5u ng=2 m=1
.ends
