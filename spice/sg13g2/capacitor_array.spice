* ----------------------------------------------------------------------
* capacitor_array.spice            unit-capacitor array test structure
* ----------------------------------------------------------------------

.subckt capacitor_array top a b vss
* top plate first
XC1 top a cap_cmim w=3.5u l=3.5u
XC2 top a cap_cmim w=3.5u l=3.5u
XC3 top a cap_cmim w=3.5u l=3.5u
XC4 top a cap_cmim w=3.5u l=3.5u
XC5 top b cap_cmim w=3.5u l=3.5u
XC6 top b cap_cmim w=3.5u l=3.5u
XC7 top b cap_cmim w=3.5u l=3.5u
XC8 top b cap_cmim w=3.5u l=3.5u
* ring of dummy units, both plates on vss
XC9 vss vss cap_cmim w=3.5u l=3.5u
XC10 vss vss cap_cmim w=3.5u l=3.5u
XC11 vss vss cap_cmim w=3.5u l=3.5u
XC12 vss vss cap_cmim w=3.5u l=3.5u
XC13 vss vss cap_cmim w=3.5u l=3.5u
XC14 vss vss cap_cmim w=3.5u l=3.5u
XC15 vss vss cap_cmim w=3.5u l=3.5u
XC16 vss vss cap_cmim w=3.5u l=3.5u
XC17 vss vss cap_cmim w=3.5u l=3.5u
XC18 vss vss cap_cmim w=3.5u l=3.5u
XC19 vss vss cap_cmim w=3.5u l=3.5u
XC20 vss vss cap_cmim w=3.5u l=3.5u
XC21 vss vss cap_cmim w=3.5u l=3.5u
XC22 vss vss cap_cmim w=3.5u l=3.5u
XC23 vss vss cap_cmim w=3.5u l=3.5u
XC24 vss vss cap_cmim w=3.5u l=3.5u
.ends
