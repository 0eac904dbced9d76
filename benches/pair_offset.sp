matched pair offset testbench
* ----------------------------------------------------------------------
* pair_offset.sp                   input offset of both matched pairs
* ----------------------------------------------------------------------

.param vdd=1.8 ibias=10u

* Pelgrom estimate from the drawn fingers and the kit's threshold mismatch
* of nfet_01v8 (sw_mm_vth0, 3.356 mV um for one device), scaled as the
* model scales its delvto with W and L. The model varies the threshold
* alone, so at equal drain currents the offset is the threshold difference.
.param w=2 l=1 fingers=4 a_vt=3.356
.param shape={(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.param sigma_hand_mv={sqrt(2/fingers)*a_vt*shape/sqrt(w*l)}

xinter ai bi ai bi vss vss pair_interdigitated
xcent  ac bc ac bc vss vss pair_centroid

vvss vss 0 0

* equal currents into both sides of each pair, drains on their gates
iai 0 ai {ibias}
ibi 0 bi {ibias}
iac 0 ac {ibias}
ibc 0 bc {ibias}

* A sweep of two points on a source of its own, because a measure needs an
* interval and a sweep of vss would move the devices.
vstep step 0 0
.dc vstep 0 1 1

* offsets, side A less side B
.meas dc vai find v(ai) at=0
.meas dc vbi find v(bi) at=0
.meas dc vac find v(ac) at=0
.meas dc vbc find v(bc) at=0
.meas dc offset_interdigitated_mv param='(vai-vbi)*1000'
.meas dc offset_centroid_mv       param='(vac-vbc)*1000'

* offsets over the hand estimate
.meas dc sigma_hand param='sigma_hand_mv'
.meas dc offset_interdigitated_norm param='offset_interdigitated_mv/sigma_hand_mv'
.meas dc offset_centroid_norm       param='offset_centroid_mv/sigma_hand_mv'

.end
