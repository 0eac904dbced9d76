one cmim with both plates on vss
* ----------------------------------------------------------------------
* mim_dummy.spice                  dummy capacitor on vss
* ----------------------------------------------------------------------

.subckt mim_dummy vss
XC1 vss vss cap_cmim w=5u l=5u
.ends
