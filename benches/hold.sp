PWM pixel sample-and-hold testbench
* ----------------------------------------------------------------------
* hold.sp                          held value against V_func
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n ibias=3u
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vcode0=0.4 vcm=0.9
.param taz=1u tedge=10n tmove=100n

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
.param tinject={tlift+0.3u}

* known charge for the hand check, and C_SH from the kit's MiM model
.param cq=1f dvq={vdd}
.param wc={10.32+m3_dw*1e6+tol_m3*1e6}
.param c_sh={camimc*wc*wc+cpmimc*4*wc}

* reltol is 1e-4, not the offset bench's 1e-5. At 1e-5 the solver stops at
* ff when the vramp lift pulls pd below vss, and at tt the figures of the
* pulse and hold benches moved by under 0.003 % and 2 uV between the two.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18

xdut pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss pixel_pwm

* bias generator, outside the pixel
* A diode-connected PMOS of the sources' size, fed by an ideal sink, holds
* vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the pixel's.
vvdd_bias vdd_bias 0 {vdd}
xbias     vbias    vbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias     vbias    0 {ibias}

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
bph pd 0 i={iph*(1+tanh((v(pd)-0.1)/30m))/2}

* auto-zero at V_ref, then reset to V_reset, then integration from the fall of rst
vaz   az    0 pwl(0 {vdd} {taz} {vdd} {tend} 0)
vazb  az_b  0 pwl(0 0 {taz} 0 {tend} {vdd})
vvrst vrst  0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tmove} {vreset})
vrst  rst   0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vrstb rst_b 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})

* charge injector on hold, stepped after the frame end
vq q 0 pwl(0 0 {tinject} 0 {tinject+tedge} {dvq})
cq q xdut.hold {cq}

* frame end: V_func back to code 0, then vramp lifts the trip point above V_reset
vvfunc vfunc 0 pwl(0 {vfunc} {tframe} {vfunc} {tframe+tedge} {vcode0})
vvramp vramp 0 pwl(0 {vline} {tlift} {vline} {tlift+tedge} 0)

* hold floats until out first rises, so it starts at V_func
.ic v(xdut.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* decision
.meas tran t_end when v(out)={vdd/2} fall=1 td={trst}

* held value at the frame end, before V_func moves
* The figure names t_end, so a pixel that never trips voids the run.
.meas tran hold_v          find v(xdut.hold) at={tframe}
.meas tran sample_error_mv param='(hold_v-vfunc)*1000+0*t_end'

* hand check of the measure
* The charge Q = cq dvq lifts hold by Q / C_SH, less the few femtofarads of
* switch junctions that also load hold.
.meas tran hold_before  find v(xdut.hold) at={tinject}
.meas tran hold_after   find v(xdut.hold) at={tinject+0.5u}
.meas tran shift_mv     param='(hold_after-hold_before)*1000'
.meas tran shift_hand_mv param='cq*dvq/c_sh*1000'
.meas tran charge_ratio  param='shift_mv/shift_hand_mv'

.end
