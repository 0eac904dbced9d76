PWM pixel supply-step testbench
* ----------------------------------------------------------------------
* supply.sp                        pulse-width change for a supply step
* ----------------------------------------------------------------------

.param vdd=1.8 iph=10n supply_step=0.05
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

* reltol is 1e-4, not the offset bench's 1e-5. At 1e-5 the solver stops at
* ff when the vramp lift pulls pd below vss, and at tt the figures of the
* pulse and hold benches moved by under 0.003 % and 2 uV between the two.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18

* plain and stepped pixels
xplain pd      vrst rst      rst_b      az az_b      vramp vfunc out      sel sel_b      col vdd      vss pixel_pwm
xstep  pd_step vrst rst_step rst_b_step az az_b_step vramp vfunc out_step sel sel_b_step col vdd_step vss pixel_pwm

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
bph      pd      0 i={iph*(1+tanh((v(pd)-0.1)/30m))/2}
bph_step pd_step 0 i={iph*(1+tanh((v(pd_step)-0.1)/30m))/2}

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

* replicas of the first inverter at both supplies
* Each replica has its input tied to its output, so its node settles at
* the switching point V_M where x = y, as x does during auto-zero.
.param wn=1.26 wp=2.52 lfirst=0.3
vvdd_replica vdd_replica 0 {vdd_step}
xmn_plain    replica_plain replica_plain vss         vss         sky130_fd_pr__nfet_01v8 w={wn} l={lfirst}
xmp_plain    replica_plain replica_plain vdd         vdd         sky130_fd_pr__pfet_01v8 w={wp} l={lfirst}
xmn_step     replica_step  replica_step  vss         vss         sky130_fd_pr__nfet_01v8 w={wn} l={lfirst}
xmp_step     replica_step  replica_step  vdd_replica vdd_replica sky130_fd_pr__pfet_01v8 w={wp} l={lfirst}

* hold floats until out first rises, so it starts at V_func
.ic v(xplain.hold)={vfunc} v(xstep.hold)={vfunc}

.tran 1n {tstop} 0 {tmax}

* switching points at both supplies
.meas tran vm_plain find v(replica_plain) at={tend}
.meas tran vm_step  find v(replica_step)  at={tend}

* pulse of each pixel
.meas tran t_start_plain when v(rst)={vdd/2} fall=1
.meas tran t_end_plain   when v(out)={vdd/2} fall=1 td={trst}
.meas tran t_start_step  when v(rst_step)={vdd_step/2} fall=1
.meas tran t_end_step    when v(out_step)={vdd_step/2} fall=1 td={trst}
.meas tran width_plain_us   param='(t_end_plain-t_start_plain)*1e6'
.meas tran width_step_us    param='(t_end_step-t_start_step)*1e6'
.meas tran width_change_pct param='100*(width_step_us-width_plain_us)/width_plain_us'

* coupling ratio from the jump of x
.meas tran x_low    find v(xplain.x1.x) at={tend+0.15u}
.meas tran x_high   find v(xplain.x1.x) at={tend+0.45u}
.meas tran pd_low   find v(pd)          at={tend+0.15u}
.meas tran pd_high  find v(pd)          at={tend+0.45u}
.meas tran coupling param='(x_high-x_low)/(pd_high-pd_low)'

* hand check
* The stored level on x stays put while the switching point moves, so the
* trip point on pd moves by the shift over the coupling ratio.
.meas tran vm_shift_mv           param='(vm_step-vm_plain)*1000'
.meas tran width_change_hand_pct param='-100*(vm_step-vm_plain)/coupling/(vreset-vref)'
.meas tran width_change_ratio    param='width_change_pct/width_change_hand_pct'

.end
