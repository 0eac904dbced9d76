* ----------------------------------------------------------------------
* mirror_1to4.spice                1:4 current mirror test structure
* ----------------------------------------------------------------------

.subckt mirror_1to4 in out s vss
* reference
XMR1 in in s vss sg13_lv_nmos w=2u l=4u ng=1
* output
XMO1 out in s vss sg13_lv_nmos w=2u l=4u ng=1
XMO2 out in s vss sg13_lv_nmos w=2u l=4u ng=1
XMO3 out in s vss sg13_lv_nmos w=2u l=4u ng=1
XMO4 out in s vss sg13_lv_nmos w=2u l=4u ng=1
* dummies at the row ends
XMD1 vss vss vss vss sg13_lv_nmos w=2u l=4u ng=1
XMD2 vss vss vss vss sg13_lv_nmos w=2u l=4u ng=1
.ends
