PWM pixel supply-current testbench
* ----------------------------------------------------------------------
* current.sp                       mean supply current over one frame
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n ibias=3u
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vcode0=0.4 vcm=0.9
.param taz=1u tedge=10n tmove=100n

* frame timing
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

xdut pd vrst rst rst_b az az_b vramp vbias vfunc out sel sel_b col vdd vss pixel_pwm

* bias generator, outside the pixel
* A diode-connected PMOS of the sources' size, fed by an ideal sink, holds
* vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the pixel's.
vvdd_bias vdd_bias 0 {vdd}
xbias     vbias    vbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias     vbias    0 {ibias}

* supplies and lines, readout off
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

* frame end: V_func back to code 0, then vramp lifts the trip point above V_reset
vvfunc vfunc 0 pwl(0 {vfunc} {tframe} {vfunc} {tframe+tedge} {vcode0})
vvramp vramp 0 pwl(0 {vline} {tlift} {vline} {tlift+tedge} 0)

* charge of the later stages
* out and out_b each charge once a frame from vdd, taken as about 20 fF in
* all from their gate and drain areas. y is charged by M2's bias current,
* which the first stage's term already counts.
.param c_later=20f

* hold floats until out first rises, so it starts at V_func
.ic v(xdut.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* mean current over the frame
* The frame runs from the start of auto-zero to 1 us after the lift.
.meas tran frame_charge integ i(vvdd) from=0 to={tstop}
.meas tran idd_ua       param='-frame_charge/tstop*1e6'

* pulse
.meas tran t_start  when v(rst)={vdd/2} fall=1
.meas tran t_end    when v(out)={vdd/2} fall=1 td={trst}
.meas tran width_us param='(t_end-t_start)*1e6'

* hand check
* The first stage passes the bias current while x lies above its switching
* point, from the start of auto-zero to the decision. The second stage
* passes it from the decision to the frame's end: y is high, M6 is on and
* M8, of M2's size, sets the current. During auto-zero M9 holds it off.
.meas tran q_first_pc   param='ibias*t_end*1e12'
.meas tran q_second_pc  param='ibias*(tstop-t_end)*1e12'
.meas tran q_later_pc   param='c_later*vdd*1e12'
.meas tran idd_hand_ua  param='(q_first_pc+q_second_pc+q_later_pc)*1e-12/tstop*1e6'
.meas tran idd_ratio    param='idd_ua/idd_hand_ua'

.end
