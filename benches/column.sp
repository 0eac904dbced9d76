PWM pixel column readout testbench
* ----------------------------------------------------------------------
* column.sp                        held level read into the column
* ----------------------------------------------------------------------

.param vdd=1.8 iph=100n ibias=3u
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vcode0=0.4 vcm=0.9
.param taz=1u tedge=10n tmove=100n
.param gain=1e6 bandwidth=1g

* frame timing
* The frame end comes after the pulse of the largest C_PD allowed (180 fF),
* so a pixel that has not tripped by then fails the measures.
.param tend={taz+tedge}
.param trst={tend+1u}
.param tlong={180f*(vreset-vref)/iph}
.param tframe={trst+1.05*tlong}
.param tlift={tframe+100n}
.param tread={tlift+500n}
.param trelease={tread-50n}

* The output is read 500 ns after sel rises. At ss both select devices are
* below threshold once hold nears V_cm, and the last millivolts settle slowly.
.param tsettle={tread+500n}
.param tstop={tsettle+100n}
.param tmax={min(0.2u, tlong/1000)}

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

* frame end: V_func back to code 0, then vramp lifts the trip point above V_reset
vvfunc vfunc 0 pwl(0 {vfunc} {tframe} {vfunc} {tframe+tedge} {vcode0})
vvramp vramp 0 pwl(0 {vline} {tlift} {vline} {tlift+tedge} 0)

* read
vvsel  sel   0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})
vvselb sel_b 0 pwl(0 {vdd} {tread} {vdd} {tread+tedge} 0)

* ----------------------------------------------------------------------
* Column amplifier
* ----------------------------------------------------------------------

* ideal op-amp, inverting input on col
* The op-amp has one pole, at a unity-gain frequency of 1 GHz. A bare
* high-gain E source leaves the loop without dynamics, and the solver stops
* on the transcapacitances of the replica's devices.
.subckt charge_amplifier col amp cm clear
gin    0     core cm col 1m
rcore  core  0 {gain/1m}
ccore  core  0 {1m/(6.2832*bandwidth)}
eout   amp   0 core 0 1
sclear col   amp clear 0 clearswitch
.ends

.model clearswitch sw vt=0.5 vh=0.1 ron=1k roff=1e16

vvcm   cm    0 {vcm}
xamp   col   amp cm clear charge_amplifier

* reset until just before the read
vclear clear 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)

* replica of the hold node as feedback
* A second pixel, the hold node as drawn and extracted, with its SW open (az
* holds out low) and its select gate open, as the pixel's stand before sel
* rises. Its hold joins col, and every other port is referred to amp through
* an ideal source of its level less V_cm. The replica's hold then moves by
* 2 V_cm - v(amp) against its own rails where the pixel's moves by v(hold),
* so its MiM, wiring, junction and channel charges follow the pixel's over the
* same swing. A kit MiM of the drawn size alone misses the wiring that the
* extraction puts on hold.
vrvss   rvss   amp {-vcm}
vrvdd   rvdd   amp {vdd-vcm}
vrvrst  rvrst  amp {vreset-vcm}
vrvline rvline amp {vline-vcm}
vrfunc  rfunc  amp {vcode0-vcm}
xreplica rvrst rvrst rvdd rvss rvdd rvss rvline rvbias rfunc replica_out rvss rvdd amp rvdd rvss pixel_pwm
vreplica col xreplica.hold 0

* replica's bias generator, outside the pixel, referred to amp
vrvdd_bias rvdd_bias amp {vdd-vcm}
xrbias     rvbias    rvbias rvdd_bias rvdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
irbias     rvbias    rvss {ibias}

* ----------------------------------------------------------------------
* Select gate without dummies
* ----------------------------------------------------------------------

* The pixel's dummies take up most of the select gate's charge, so the hand
* check is made on a copy of the gate's main devices alone. The copy holds
* V_func on a kit MiM until the release and is read into its own amplifier.
vbarelevel bare_level 0 {vfunc}
sbareload  bare_hold  bare_level clear 0 clearswitch
xbarecap   bare_hold vss   sky130_fd_pr__cap_mim_m3_1 W=10.32 L=10.32 m=1
xbarenm    bare_hold sel   bare_col  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
xbarepm    bare_col  sel_b bare_hold vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.26 nf=1 m=1

xbareamp   bare_col bare_amp cm clear charge_amplifier

* replica of the copy, referred as above
vbarevss   bare_rvss bare_amp {-vcm}
vbarevdd   bare_rvdd bare_amp {vdd-vcm}
xbarercap  bare_col  bare_rvss sky130_fd_pr__cap_mim_m3_1 W=10.32 L=10.32 m=1
xbarernm   bare_col  bare_rvss bare_amp bare_rvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
xbarerpm   bare_amp  bare_rvdd bare_col bare_rvdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.26 nf=1 m=1

* hold floats until out first rises, so it starts at V_func
.ic v(xdut.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* decision
.meas tran t_end when v(out)={vdd/2} fall=1 td={trst}

* held level and output step
.meas tran hold_v   find v(xdut.hold) at={tread}
.meas tran amp_from find v(amp) at={tread}
.meas tran amp_to   find v(amp) at={tsettle}

* readout error
* The amplifier inverts, so its step is negated before V_hold - V_cm is taken
* off. A positive error reads the held level high. The figure names t_end,
* so a pixel that never trips voids the run.
.meas tran readout_error_mv param='((amp_from-amp_to)-(hold_v-vcm))*1000+0*t_end'

* error of the select gate without dummies
.meas tran bare_hold_v    find v(bare_hold) at={tread}
.meas tran bare_from      find v(bare_amp) at={tread}
.meas tran bare_to        find v(bare_amp) at={tsettle}
.meas tran select_bare_mv param='((bare_from-bare_to)-(bare_hold_v-vcm))*1000'

* hand check of the select gate's charge
* The NMOS less the PMOS, each with its gate overlap (cgso plus cf of the kit)
* on both sides over the full gate swing and its square-law channel at V_cm,
* over the drawn C_SH. The thresholds are the kit's at 0.9 V of body bias at
* tt. Both devices sit near or below threshold at V_cm, so the overlap
* dominates. The 0.25 um PMOS has a threshold of 1.03 V there, so its channel
* term is zero. The square law leaves out each device's charge below
* threshold, which is not counted here.
.param c_sh=219.8f w_sel_n=0.84u l_sel_n=0.15u w_sel_p=1.26u l_sel_p=0.25u
.param cov_n=246.3p cov_p=64.5p cox_n=8.32m cox_p=8.16m vth_n=0.89 vth_p=1.03
.param q_n={2*w_sel_n*cov_n*vdd+cox_n*w_sel_n*l_sel_n*max(vdd-vcm-vth_n, 0)}
.param q_p={2*w_sel_p*cov_p*vdd+cox_p*w_sel_p*l_sel_p*max(vcm-vth_p, 0)}
.meas tran select_hand_mv param='(q_n-q_p)/c_sh*1000'
.meas tran select_ratio   param='select_bare_mv/select_hand_mv'

.end
