PWM pixel supply-step testbench
* ----------------------------------------------------------------------
* supply.sp                        pulse-width change for a supply step
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n supply_step=0.05 ibias=3u
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vcode0=0.4 vcm=0.9
.param taz=1u tedge=10n tmove=100n

* frame timing
.param tend={taz+tedge}
.param tstep={tend+0.5u}
.param trst={tend+1u}
.param tlong={180f*(vreset-vref)/iph}
.param tframe={trst+1.05*tlong}
.param tlift={tframe+100n}
.param tstop={tlift+1u}
.param tmax={min(0.2u, tlong/1000)}
.param vdd_step={vdd*(1+supply_step)}

* known vramp step for the hand check
* C_RAMP / C_IN is 1 by drawing, four equal MiM units each. A step of -40 mV
* moves the width by about -5 %, the size of the row's design target.
.param dramp=-40m ramp_ratio=1

* reltol is 1e-4, not the offset bench's 1e-5. At 1e-5 the solver stops at
* ff when the vramp lift pulls pd below vss, and at tt the figures of the
* pulse and hold benches moved by under 0.003 % and 2 uV between the two.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18

* plain, stepped and known-step pixels
xplain pd       vrst rst      rst_b      az az_b      vramp       vbias       vfunc out       sel sel_b      col vdd      vss pixel_pwm
xstep  pd_step  vrst rst_step rst_b_step az az_b_step vramp       vbias_step  vfunc out_step  sel sel_b_step col vdd_step vss pixel_pwm
xknown pd_known vrst rst      rst_b      az az_b      vramp_known vbias_known vfunc out_known sel sel_b      col vdd      vss pixel_pwm

* bias generators, outside the pixels
* A diode-connected PMOS of the sources' size, fed by an ideal sink, holds
* each vbias a fixed voltage below its pixel's vdd. Each pixel has its own,
* because a decision kicks vbias through the sources' gates. Each supply
* source carries its pixel's vdd waveform, so that its current is not
* counted as the pixel's.
vvdd_bias       vdd_bias       0 {vdd}
vvdd_bias_step  vdd_bias_step  0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd_step})
vvdd_bias_known vdd_bias_known 0 {vdd}
xbias           vbias          vbias       vdd_bias       vdd_bias       sky130_fd_pr__pfet_01v8 w=0.42 l=1
xbias_step      vbias_step     vbias_step  vdd_bias_step  vdd_bias_step  sky130_fd_pr__pfet_01v8 w=0.42 l=1
xbias_known     vbias_known    vbias_known vdd_bias_known vdd_bias_known sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias           vbias          0 {ibias}
ibias_step      vbias_step     0 {ibias}
ibias_known     vbias_known    0 {ibias}

* supplies and lines
* The stepped pixel's logic lines follow its own supply, as drivers on that
* supply would. vrst, vramp, vfunc and col stay at their levels.
vvdd      vdd        0 {vdd}
vvdd_step vdd_step   0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd_step})
vvss      vss        0 0
vvcol     col        0 {vcm}
vvsel     sel        0 0
vvselb    sel_b      0 {vdd}
bselb     sel_b_step 0 v={v(sel_b)*v(vdd_step)/vdd}

* photocurrents
* Each current falls smoothly to zero as its pd nears vss, within 0.2 % of
* its value above 0.2 V, so the junctions on pd
* never forward-bias after the decision.
bph       pd       0 i={iph*(1+tanh((v(pd)-0.1)/30m))/2}
bph_step  pd_step  0 i={iph*(1+tanh((v(pd_step)-0.1)/30m))/2}
bph_known pd_known 0 i={iph*(1+tanh((v(pd_known)-0.1)/30m))/2}

* auto-zero at V_ref, then reset to V_reset, then integration from the fall of rst
vaz   az         0 pwl(0 {vdd} {taz} {vdd} {tend} 0)
vazb  az_b       0 pwl(0 0 {taz} 0 {tend} {vdd})
vvrst vrst       0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tmove} {vreset})
vrst  rst        0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vrstb rst_b      0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
bazb  az_b_step  0 v={v(az_b)*v(vdd_step)/vdd}
brst  rst_step   0 v={v(rst)*v(vdd_step)/vdd}
brstb rst_b_step 0 v={v(rst_b)*v(vdd_step)/vdd}

* frame end: V_func back to code 0, then vramp lifts the trip point above V_reset
vvfunc vfunc 0 pwl(0 {vfunc} {tframe} {vfunc} {tframe+tedge} {vcode0})
vvramp vramp 0 pwl(0 {vline} {tlift} {vline} {tlift+tedge} 0)

* known step at the moment of the supply step, while rst still holds pd
vvramp_known vramp_known 0 pwl(0 {vline} {tstep} {vline} {tstep+tedge} {vline+dramp} {tlift} {vline+dramp} {tlift+tedge} 0)

* hold floats until out first rises, so it starts at V_func
.ic v(xplain.hold)={vfunc} v(xstep.hold)={vfunc} v(xknown.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* pulse of each pixel
.meas tran t_start_plain when v(rst)={vdd/2} fall=1
.meas tran t_end_plain   when v(out)={vdd/2} fall=1 td={trst}
.meas tran t_start_step  when v(rst_step)={vdd_step/2} fall=1
.meas tran t_end_step    when v(out_step)={vdd_step/2} fall=1 td={trst}
.meas tran width_plain_us   param='(t_end_plain-t_start_plain)*1e6'
.meas tran width_step_us    param='(t_end_step-t_start_step)*1e6'
.meas tran width_change_pct param='100*(width_step_us-width_plain_us)/width_plain_us'

* hand check
* The known step moves the trip point on pd by -dU C_RAMP / C_IN, since pd
* is held while it couples onto x, and so the width by that over V_reset - V_ref.
.meas tran t_end_known            when v(out_known)={vdd/2} fall=1 td={trst}
.meas tran width_known_us         param='(t_end_known-t_start_plain)*1e6'
.meas tran width_change_known_pct param='100*(width_known_us-width_plain_us)/width_plain_us'
.meas tran width_change_hand_pct  param='100*dramp*ramp_ratio/(vreset-vref)'
.meas tran width_change_ratio     param='width_change_known_pct/width_change_hand_pct'

.end
