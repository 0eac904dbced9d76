PWM pixel supply-current testbench
* ----------------------------------------------------------------------
* current.sp                       mean supply current over one frame
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n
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

xdut pd vrst rst rst_b az az_b vramp vfunc out sel sel_b col vdd vss pixel_pwm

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

* replicas of the first inverter on their own supplies
* One has its input tied to its output and sits at the switching point. The
* other's input ramps slowly over the whole supply range, so its current
* against time is the inverter's DC sweep.
.param wn=1.26 wp=2.52 lfirst=0.3
vvdd_threshold threshold_supply 0 {vdd}
vvdd_sweep     sweep_supply     0 {vdd}
vsweep         sweep            0 pwl(0 0 {tstop} {vdd})
xmn_threshold  threshold threshold vss              vss              sky130_fd_pr__nfet_01v8 w={wn} l={lfirst}
xmp_threshold  threshold threshold threshold_supply threshold_supply sky130_fd_pr__pfet_01v8 w={wp} l={lfirst}
xmn_sweep      sweep_out sweep     vss              vss              sky130_fd_pr__nfet_01v8 w={wn} l={lfirst}
xmp_sweep      sweep_out sweep     sweep_supply     sweep_supply     sky130_fd_pr__pfet_01v8 w={wp} l={lfirst}

* charge of the later stages
* y, out and out_b each charge once a frame from vdd, taken as about 20 fF
* in all from their gate and drain areas.
.param c_later=20f

* hold floats until out first rises, so it starts at V_func
.ic v(xdut.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

.csparam tend    = {tend}
.csparam tbefore = {tend+0.15u}
.csparam tafter  = {tend+0.45u}
.csparam tjump   = {tend+0.2u+tmove/2}
.csparam trst    = {trst}
.csparam tlift   = {tlift}
.csparam tstop   = {tstop}
.csparam half    = {vdd/2}
.csparam swing   = {vreset-vref}
.csparam vref    = {vref}
.csparam rate    = {vdd/tstop}
.csparam q_later = {c_later*vdd}

.control
run

* mean current over the frame
* The frame runs from the start of auto-zero to 1 us after the lift.
meas tran frame_charge integ i(vvdd) from=0 to=$&tstop
let idd_ua = -frame_charge/tstop*1e6

* pulse
meas tran t_start when v(rst)=$&half fall=1
meas tran t_end   when v(out)=$&half fall=1 td=$&trst
let width_us = (t_end-t_start)*1e6

* coupling ratio from the jump of x
meas tran x_low   find v(xdut.x1.x) at=$&tbefore
meas tran x_high  find v(xdut.x1.x) at=$&tafter
meas tran pd_low  find v(pd)        at=$&tbefore
meas tran pd_high find v(pd)        at=$&tafter
let coupling = (x_high-x_low)/(pd_high-pd_low)

* switching point and its current
meas tran v_m find v(threshold)      at=$&tend
meas tran i_m find i(vvdd_threshold) at=$&tend
let i_m_ua = -i_m*1e6

* first inverter during the pulse
let t_low  = v_m/rate
let t_high = (v_m+coupling*swing)/rate
meas tran i_falling avg i(vvdd_sweep) from=$&t_low to=$&t_high

* first inverter after the decision
* x goes on falling at the pulse's rate until the lift, or until pd is at vss.
let t_decided = tlift-t_end
let pd_drop   = swing*t_decided/(t_end-t_start)
if pd_drop > vref
  let pd_drop = vref
end
let t_lifted = (v_m-coupling*pd_drop)/rate
meas tran i_decided avg i(vvdd_sweep) from=$&t_lifted to=$&t_low

* hand check
* x stays at V_M until vrst moves pd, which is 0.2 us after az falls, so the
* switching-point term runs to that move. The first inverter still conducts
* below V_M after the decision, so that term is counted as well.
let q_balance = -i_m*tjump
let q_falling = -i_falling*(t_end-t_start)
let q_decided = -i_decided*t_decided
let idd_hand_ua = (q_balance+q_falling+q_decided+q_later)/tstop*1e6
let idd_ratio   = idd_ua/idd_hand_ua

print idd_ua width_us coupling v_m i_m_ua idd_hand_ua idd_ratio
.endc

.end
