current mirror ratio testbench
* ----------------------------------------------------------------------
* mirror_ratio.sp                  output current of the 1:4 mirror
* ----------------------------------------------------------------------

.param vdd=1.8 iref=10u

* drawn fingers, the reference and the output of one size
.param w=2 l=4 reference_fingers=1 output_fingers=4

* Pelgrom estimate of the ratio error from the kit's threshold mismatch of
* nfet_01v8 (sw_mm_vth0, 3.356 mV um), scaled as the model scales its delvto,
* times gm/I of the reference, which the sweep below gives.
.param a_vt=3.356
.param shape={(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.param sigma_vt_mv={a_vt*shape/sqrt(w*l)*sqrt(1/reference_fingers+1/output_fingers)}

xdut in out vss vss mirror_1to4

vvss vss 0 0
iin  0 in {iref}

* output drain held at the reference's drain voltage, so both see one Vds
eforce force 0 in 0 1
vsense force out 0

* the reference current and 1 % more, for gm/I; the sweep runs a step
* further, because a measure at its last point can fall outside it
.dc iin {iref} {1.02*iref} {0.01*iref}

* ratio against the drawn widths
.meas dc i_out find i(vsense) at={iref}
.meas dc ratio param='i_out/iref'
.meas dc ratio_drawn param='output_fingers*w/(reference_fingers*w)'
.meas dc ratio_check param='ratio/ratio_drawn'
.meas dc ratio_error_pct param='100*(ratio/ratio_drawn-1)'

* ratio error over its estimate, gm/I times the threshold spread
.meas dc v_low  find v(in) at={iref}
.meas dc v_high find v(in) at={1.01*iref}
.meas dc gm_over_i param='log(1.01)/(v_high-v_low)'
.meas dc sigma_hand_pct param='100*gm_over_i*sigma_vt_mv*1e-3'
.meas dc ratio_error_norm param='ratio_error_pct/sigma_hand_pct'

.end
