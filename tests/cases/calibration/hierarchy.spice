* ----------------------------------------------------------------------
* hierarchy.spice                  schematic pixel for the calibration tests
* ----------------------------------------------------------------------
.subckt pixel_pwm pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss
x1 pd vramp az az_b out out_b vbias vdd vss comparator
.ends
.subckt comparator vin vramp az az_b out out_b vbias vdd vss
XC1 x vin sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XC2 x vramp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XM1 y x vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
.ends
