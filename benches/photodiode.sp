photodiode capacitance and leakage testbench
* ----------------------------------------------------------------------
* photodiode.sp                    capacitance and leakage of the photodiode
* ----------------------------------------------------------------------

.param vdd=1.2 vreset=0.9 vref=0.4 iramp=10n

* ramp time of the largest capacitance the pixel allows (180 fF), and more
.param tramp={180f*(vreset-vref)/iramp}
.param tstop={1.5*tramp}

* Tolerances are tightened because pd floats during its ramp.
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18

* ramp: pd released at V_reset, discharged by a constant current
xramp pd   vss photodiode
* leakage: pd held at V_reset and at V_ref
xtop  top  vss photodiode
xlow  low  vss photodiode

vvss vss 0 0
vtop top 0 {vreset}
vlow low 0 {vref}
* The current falls smoothly to zero below V_ref, within 1 ppm of its value
* above 0.4 V. Left on, it takes pd towards vss, where the solver stops on the
* diode's internal node.
bramp pd 0 i={iramp*(1+tanh((v(pd)-0.25)/20m))/2}
.ic v(pd)={vreset}

.tran 10p {tstop} 0 {tstop/2000} uic

* leakage at both ends of the swing, and their mean, which the ramp adds
.meas tran leak_top_pa find par('-i(vtop)*1e12') at={tstop/2}
.meas tran leak_low_pa find par('-i(vlow)*1e12') at={tstop/2}
.meas tran leak_pa     param='(leak_top_pa+leak_low_pa)/2'

* capacitance from the ramp between V_reset - 50 mV and V_ref
.meas tran t_a    when v(pd)={vreset-50m} fall=1
.meas tran t_b    when v(pd)={vref} fall=1
.meas tran cpd_ff param='(iramp+leak_pa*1e-12)*(t_b-t_a)/(vreset-50m-vref)*1e15'

* hand check from the model values of the kit's diode
* The junction charge of the area and perimeter diodes between V_b and V_a
* (cj0, m and vj of each), with the area in um2 and the perimeter counted in
* half micrometres, as the model counts it.
.param w=9 l=9
.param cj_area=0.9371f m_area=0.3036 vj_area=0.696
.param cj_perim=0.01821f m_perim=0.01923 vj_perim=0.598
.param area={w*l} perim={(w+l)/0.5}
.param va={vreset-50m} vb={vref}
.param q_area={cj_area*area*vj_area/(1-m_area)*((1+va/vj_area)**(1-m_area)-(1+vb/vj_area)**(1-m_area))}
.param q_perim={cj_perim*perim*vj_perim/(1-m_perim)*((1+va/vj_perim)**(1-m_perim)-(1+vb/vj_perim)**(1-m_perim))}
.param cpd_hand={(q_area+q_perim)/(va-vb)}
.meas tran cpd_hand_ff param='cpd_hand*1e15'
.meas tran cpd_ratio   param='cpd_ff/cpd_hand_ff'

* The leakage is the soft breakdown of the area diode, ibv exp(-(bv - V) /
* (nbv V_t)), whose current the model does not scale with the area.
.param ibv_area=3.458e-7 bv_area=11.64 nbv_area=48.9 v_thermal=0.025865
.param leak_hand={ibv_area*exp(-(bv_area-vreset)/(nbv_area*v_thermal))}
.meas tran leak_hand_pa param='leak_hand*1e12'
.meas tran leak_ratio   param='leak_top_pa/leak_hand_pa'

.end
