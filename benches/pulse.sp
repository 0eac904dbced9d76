PWM pixel pulse testbench
* ----------------------------------------------------------------------
* pulse.sp                         pulse width and photodiode capacitance
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n ibias=3u
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vcode0=0.4 vcm=0.9
.param taz=1u tedge=10n tmove=100n vlate=0.1 idark=0

* frame timing
* The frame end comes after the pulse of the largest C_PD allowed (180 fF),
* so a pixel that has not tripped by then fails the measures.
.param tend={taz+tedge}
.param trst={tend+1u}
.param tlong={180f*(vreset-vref)/iph}
.param tframe={trst+1.05*tlong}
.param tlift={tframe+100n}
.param tstop={tlift+1u}
.param tmax={min(0.2u, tlong/1000)}

* reltol is 1e-4, not the offset bench's 1e-5. At 1e-5 the solver stops at
* ff when the vramp lift pulls pd below vss, and at tt the figures of the
* pulse and hold benches moved by under 0.003 % and 2 uV between the two.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18

xdut  pd      vrst      rst rst_b az az_b vramp vbias      vfunc out      sel sel_b col vdd vss pixel_pwm
xlate pd_late vrst_late rst rst_b az az_b vramp vbias_late vfunc out_late sel sel_b col vdd vss pixel_pwm
xdark pd_dark vrst      rst rst_b az az_b vramp vbias_dark vfunc out_dark sel sel_b col vdd vss pixel_pwm

* bias generator, outside the pixel
* A diode-connected PMOS of the sources' size, fed by an ideal sink, holds
* vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the pixel's.
* Each pixel has a generator of its own, because a decision kicks vbias.
vvdd_bias      vdd_bias      0 {vdd}
xbias          vbias         vbias      vdd_bias      vdd_bias      sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias          vbias         0 {ibias}
vvdd_bias_late vdd_bias_late 0 {vdd}
xbias_late     vbias_late    vbias_late vdd_bias_late vdd_bias_late sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias_late     vbias_late    0 {ibias}
vvdd_bias_dark vdd_bias_dark 0 {vdd}
xbias_dark     vbias_dark    vbias_dark vdd_bias_dark vdd_bias_dark sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias_dark     vbias_dark    0 {ibias}

* supplies and lines
vvdd   vdd   0 {vdd}
vvss   vss   0 0
vvcol  col   0 {vcm}
vvsel  sel   0 0
vvselb sel_b 0 {vdd}

* photocurrent
* The current falls smoothly to zero as pd nears vss, within 0.2 % of its
* value above 0.2 V. Held at its full value it forward-biases the junctions on
* pd after the decision, and the solver stops.
bph      pd      0 i={iph*(1+tanh((v(pd)-0.1)/30m))/2}
bph_late pd_late 0 i={iph*(1+tanh((v(pd_late)-0.1)/30m))/2}

* known current on the dark pixel, zero but in its hand check
bdark    pd_dark 0 i={idark}

* auto-zero at V_ref, then reset to V_reset, then integration from the fall of rst
vaz   az    0 pwl(0 {vdd} {taz} {vdd} {tend} 0)
vazb  az_b  0 pwl(0 0 {taz} 0 {tend} {vdd})
vvrst vrst  0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tmove} {vreset})
vvrst_late vrst_late 0 pwl(0 {vref-vlate} {tend+0.2u} {vref-vlate} {tend+0.2u+tmove} {vreset})
vrst  rst   0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vrstb rst_b 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})

* frame end: V_func back to code 0, then vramp lifts the trip point above V_reset
vvfunc vfunc 0 pwl(0 {vfunc} {tframe} {vfunc} {tframe+tedge} {vcode0})
vvramp vramp 0 pwl(0 {vline} {tlift} {vline} {tlift+tedge} 0)

* hold floats until out first rises, so it starts at V_func
.ic v(xdut.hold)={vfunc} v(xlate.hold)={vfunc} v(xdark.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* pulse from the fall of rst to the fall of out
.meas tran t_start when v(rst)={vdd/2} fall=1
.meas tran t_end   when v(out)={vdd/2} fall=1 td={trst}
.meas tran width_us param='(t_end-t_start)*1e6'

* out's fall at the decision, 90 % to 10 % of vdd
.meas tran t_fall_start when v(out)={0.9*vdd} fall=1 td={trst}
.meas tran t_fall_end   when v(out)={0.1*vdd} fall=1 td={trst}
.meas tran out_fall_ns  param='(t_fall_end-t_fall_start)*1e9'

* dark current and photodiode capacitance
* C_PD is read on the twin pixel xlate, auto-zeroed vlate below V_ref, whose
* decision comes after its pd has passed V_ref. On xdut at 0.5 nA, and at ff
* at 1.62 V at 1 nA, out falls before pd reaches V_ref and out_b couples
* about 0.5 nA back onto pd. The dark pixel xdark sits near V_reset, so its
* fall over the same interval gives i_d with C_PD itself, and
* i_d = I_ph r / (1 - r) for r its fall over V_a - V_b.
.meas tran t_a       when v(pd_late)={vreset-50m} fall=1 td={trst}
.meas tran t_b       when v(pd_late)={vref} fall=1 td={trst}
.meas tran v_dark_a  find v(pd_dark) when v(pd_late)={vreset-50m} fall=1 td={trst}
.meas tran v_dark_b  find v(pd_dark) when v(pd_late)={vref} fall=1 td={trst}
.meas tran dark_fall param='(v_dark_a-v_dark_b)/(vreset-50m-vref)'
.meas tran i_dark_pa param='iph*dark_fall/(1-dark_fall)*1e12'
.meas tran cpd_ff    param='(iph+i_dark_pa*1e-12)*(t_b-t_a)/(vreset-50m-vref)*1e15'
.meas tran dark_ratio param='i_dark_pa*1e-12/max(idark,1e-30)'

* width against Eq. (1)
.meas tran width_eq_us     param='cpd_ff*1e-15*(vreset-vref)/iph*1e6'
.meas tran width_error_pct param='100*(width_us-width_eq_us)/width_eq_us'

* width against Eq. (1) of "A Software-Controlled Pixel-Level A-D
* Conversion Method", which counts i_d
.meas tran width_dark_us        param='cpd_ff*1e-15*(vreset-vref)/(iph+i_dark_pa*1e-12)*1e6'
.meas tran width_dark_error_pct param='100*(width_us-width_dark_us)/width_dark_us'

* hand check of C_PD
* The diode's junction charge between V_b and V_a from the kit's model values
* (cj, mj, pb, cjsw for 81 um2 and 36 um), plus the comparator's load on vin:
* C_IN in series with the rest of x (C_X of 179 fF), and 14.3 fF of vin's
* wiring to nets other than x in the comparator's extracted layout. The
* schematic has no wiring, so its ratio reads about 0.85.
.param area=81 perim=36 cj=1.3459f mj=0.44 pb=0.729 cjsw=0.036f
.param c_in=79f c_x=179f c_wiring=14.3f
.param va={vreset-50m} vb={vref}
.param q_a={cj*area*pb/(1-mj)*((1+va/pb)**(1-mj)-1)}
.param q_b={cj*area*pb/(1-mj)*((1+vb/pb)**(1-mj)-1)}
.param cpd_hand={(q_a-q_b)/(va-vb)+cjsw*perim+c_in*(1-c_in/c_x)+c_wiring}
.meas tran cpd_hand_ff param='cpd_hand*1e15'
.meas tran cpd_ratio   param='cpd_ff/cpd_hand_ff'

.end
