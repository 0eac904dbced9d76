one cmim with its bottom plate on vss
* ----------------------------------------------------------------------
* mim_tie.spice                    hold capacitor on vss
* ----------------------------------------------------------------------

.subckt mim_tie hold vss
* top plate first
XC1 hold vss cap_cmim w=5u l=5u
.ends
