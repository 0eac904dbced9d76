comparator delay testbench
* ----------------------------------------------------------------------
* delay.sp                         decision delay for a 1 V/us input
* ----------------------------------------------------------------------

.param vdd=1.8
.param vref=0.6 vreset=1.4 vline=0.9 vfunc=0.9 vlow=0.2
.param taz=1u tedge=10n tstep=100n slope=1/1u

* sample switch SW, the switch primitive's transmission gate at NMOS
* 0.84/0.15 and PMOS 1.68/0.15 with half-size dummies; out drives the NMOS
* main device and the PMOS dummies, out_b the other three
.param sw_wn=0.84 sw_wp=1.68 sw_l=0.15
.param sw_dn={max(sw_wn/2, 0.42)} sw_dp={max(sw_wp/2, 0.42)}

* frame timing
.param tend={taz+tedge}
.param tfall={tend+1u}
.param tcross={tfall+(vreset-vref)/slope}
.param tlow={tfall+(vreset-vlow)/slope}

.option gmin=1e-15

xdut vin vramp az az_b out out_b vdd vss comparator

* supplies and lines
vvdd   vdd   0 {vdd}
vvss   vss   0 0
vvramp vramp 0 {vline}
vvfunc vfunc 0 {vfunc}

* auto-zero phases
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend} {vdd})

* input: V_ref during auto-zero, then V_reset, then 1 V/us through V_ref
vvin vin 0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tstep} {vreset} {tfall} {vreset} {tlow} {vlow})

* load of out and out_b
xswn   vfunc out   vfunc vss sky130_fd_pr__nfet_01v8 w={sw_wn} l={sw_l}
xswnda vfunc out_b vfunc vss sky130_fd_pr__nfet_01v8 w={sw_dn} l={sw_l}
xswndb vfunc out_b vfunc vss sky130_fd_pr__nfet_01v8 w={sw_dn} l={sw_l}
xswp   vfunc out_b vfunc vdd sky130_fd_pr__pfet_01v8 w={sw_wp} l={sw_l}
xswpda vfunc out   vfunc vdd sky130_fd_pr__pfet_01v8 w={sw_dp} l={sw_l}
xswpdb vfunc out   vfunc vdd sky130_fd_pr__pfet_01v8 w={sw_dp} l={sw_l}

.tran 1n {tlow} 0 2n

* crossover current of the first inverter, x and y at its switching point
.meas tran idd_az    avg i(vvdd) from={taz-0.2u} to={taz}
.meas tran idd_az_ua param='-idd_az*1e6'

* delay from the crossing of V_ref to out at mid-swing
.meas tran t_cross  when v(vin)={vref} fall=1 td={tfall}
.meas tran t_out    when v(out)={vdd/2} fall=1 td={tfall}
.meas tran delay_ns param='(t_out-t_cross)*1e9'

* hand check of the first stage
* y starts at vss and must reach the switching point v_sw. The current into
* y grows from zero at the crossing as g_m times the slope of x, with
* g_m = 2 I_sw / (n U_T) for both devices in weak inversion (n = 1.4 taken,
* a swing of 83 mV/decade), so the delay is
* sqrt(C_y v_sw n U_T / (I_sw slope_x)). The model holds at ss, where the
* row judges it. C_y is 14.4 fF: 3.4 fF of gate on y (M8 on, M6 off but
* its overlap, the dummy M5's channel), 3.1 fF of drain junction and
* overlap of M1, M2, M3 and M5, taken as 0.7 of their zero-bias sum from
* the kit's model values, and 7.9 fF of wiring read from the extraction,
* the coupling to x left out. The wiring part follows the layout, so it is
* read again when the layout changes.
.param c_y=14.4f n_ut={1.4*0.02585}
.meas tran v_sw          find v(xdut.x) at={taz}
.meas tran x_early       find v(xdut.x) at={tcross-20n}
.meas tran x_cross       find v(xdut.x) at={tcross}
.meas tran slope_x       param='(x_early-x_cross)/20n'
.meas tran delay_hand_ns param='1e9*sqrt(c_y*v_sw*n_ut/(-idd_az*slope_x))'
.meas tran delay_ratio   param='delay_ns/delay_hand_ns'

.end
