nmos inside a closed band of pmos diffusion, and pmos inside a band of nmos diffusion
* ----------------------------------------------------------------------
* decoy.spice                      one device of each kind
* ----------------------------------------------------------------------

.subckt decoy d g s vss vdd
XM1 d g s vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XM2 d g s vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends
