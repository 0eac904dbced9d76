* ----------------------------------------------------------------------
* flat.spice                       extracted pixel for the calibration tests
* ----------------------------------------------------------------------
.subckt pixel_pwm pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss
X1 x1_x pd sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 x1_x pd sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 x1_x vramp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 x1_x vramp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 x1_y x1_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X7 x1_y vbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Cw0 x1_x pd 1e-15
Cw1 vramp x1_x 2f
Cw2 x1_x vss 3e-15
Cw3 pd vss 5e-15
Cw4 pd vfunc 0.12f
Cw5 hold pd 0.08e-15
Cw6 hold vfunc 2f
.ends pixel_pwm
