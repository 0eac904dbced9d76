* ----------------------------------------------------------------------
* pair_centroid.spice              common-centroid pair test structure
* ----------------------------------------------------------------------

.subckt pair_centroid da db ga gb s vss
XMA1 da ga s vss sg13_lv_nmos w=2u l=1u ng=1
XMA2 da ga s vss sg13_lv_nmos w=2u l=1u ng=1
XMA3 da ga s vss sg13_lv_nmos w=2u l=1u ng=1
XMA4 da ga s vss sg13_lv_nmos w=2u l=1u ng=1
XMB1 db gb s vss sg13_lv_nmos w=2u l=1u ng=1
XMB2 db gb s vss sg13_lv_nmos w=2u l=1u ng=1
XMB3 db gb s vss sg13_lv_nmos w=2u l=1u ng=1
XMB4 db gb s vss sg13_lv_nmos w=2u l=1u ng=1
* dummies at the row ends
XMD1 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XMD2 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XMD3 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
XMD4 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends
