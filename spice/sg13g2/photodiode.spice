* ----------------------------------------------------------------------
* photodiode.spice                 photodiode test structure
* ----------------------------------------------------------------------

.subckt photodiode pd vss
* substrate first
XD1 vss pd dantenna w=9u l=9u
.ends
