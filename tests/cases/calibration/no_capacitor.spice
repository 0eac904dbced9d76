* ----------------------------------------------------------------------
* no_capacitor.spice               pixel without C_IN for the calibration tests
* ----------------------------------------------------------------------
.subckt pixel_pwm pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss
X3 x1_x vramp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends pixel_pwm
