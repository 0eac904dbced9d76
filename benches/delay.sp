comparator delay testbench
* ----------------------------------------------------------------------
* delay.sp                         decision delay for a 1 V/us input
* ----------------------------------------------------------------------

* The supply, the bias current, the levels and the kit's constants come
* from the kit's file, which the configuration includes ahead of the deck.

.param taz=1u tedge=10n tstep=100n slope=1/1u
.param slow=1m/1u near=20m

* frame timing
.param tend={taz+tedge}
.param tfall={tend+1u}
.param tcross={tfall+(vreset-vref)/slope}
.param tlow={tfall+(vreset-vlow)/slope}
.param tnear={tfall+(vreset-vref-near)/slope}
.param tslow={tnear+2*near/slow}

.option gmin=1e-15

* xdut takes the 1 V/us input. xslow takes the same frame, slowed to 1 mV/us
* for the last 20 mV on each side of V_ref, so that y passes both trip points
* at its DC levels.
xdut  vin      vramp az az_b out      out_b      vbias vdd vss comparator
xslow vin_slow vramp az az_b out_slow out_b_slow vbias_slow vdd_slow vss comparator

* bias generators, outside the block, one for each comparator
* The kit's diode-connected PMOS of the sources' size, fed by an ideal sink,
* holds vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the comparator's. Each
* comparator has its own, because a decision kicks vbias through the
* sources' gate overlap.
vvdd_bias vdd_bias 0 {vdd}
xbias      vbias      vdd_bias bias_generator
ibias      vbias      0 {ibias}
xbias_slow vbias_slow vdd_bias bias_generator
ibias_slow vbias_slow 0 {ibias}

* supplies and lines
* vramp stays at vline, and vfunc holds both sides of the sample switch.
vvdd      vdd      0 {vdd}
vvdd_slow vdd_slow 0 {vdd}
vvss   vss   0 0
vvramp vramp 0 {vline}
vvfunc vfunc 0 {vfunc}

* auto-zero phases
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend} {vdd})

* input
* vin rests at vref during auto-zero, so vref is the trip point. It then
* steps to vreset and falls at slope through vref to vlow.
vvin      vin      0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tstep} {vreset} {tfall} {vreset} {tlow} {vlow})
vvin_slow vin_slow 0 pwl(0 {vref} {tend+0.2u} {vref} {tend+0.2u+tstep} {vreset} {tfall} {vreset} {tnear} {vref+near}
+ {tslow} {vref-near})

* load of out and out_b, the pixel's sample switch, on both comparators
xload      vfunc out      out_b      vdd      vss switch_load
xload_slow vfunc out_slow out_b_slow vdd_slow vss switch_load

* capacitance of y and out for the hand check
* Each is its devices' part, from the kit's model values, plus the wiring
* read from the extraction at tt, which follows the layout and is read
* again when it changes. Junctions are taken at 0.7 of their zero-bias
* value, and the gates in saturation at 2/3 W L C_ox plus both overlaps.
* The devices on y are M6's gate, the junctions of M1, M2, M3 and M5 and
* the overlaps of M1, M3 and M5. Those on out are the gates of M10, M11 and
* the sample switch's three devices on out, the junctions of M6, M7 and M8
* and the overlaps of M6 and M7.
.param c_y={c_y_devices+c_y_wiring}
.param c_out={c_out_devices+c_out_wiring}

* replicas of M1 for its g_m, each tied at its gate and drain and fed from
* its own supply at the bias current and at 1.1 times it
vvdd_gm  vdd_gm  0 {vdd}
xgm_low  gm_low  vss input_replica
xgm_high gm_high vss input_replica
igm_low  vdd_gm  gm_low  {ibias}
igm_high vdd_gm  gm_high {1.1*ibias}

.tran 1n {tslow} 0 2n

.csparam taz   = {taz}
.csparam tfall = {tfall}
.csparam tnear = {tnear}
.csparam tcross_early = {tcross-20n}
.csparam tcross = {tcross}
.csparam half  = {vdd/2}
.csparam vref  = {vref}
.csparam ibias = {ibias}
.csparam c_y   = {c_y}
.csparam c_out = {c_out}

.control
run

* supply current during auto-zero, the first stage's bias current
meas tran idd_az avg i(vvdd) from=0.8u to=$&taz
let idd_az_ua = -idd_az*1e6

* delay from the crossing of V_ref to out at mid-swing
meas tran t_cross when v(vin)=$&vref fall=1 td=$&tfall
meas tran t_out   when v(out)=$&half fall=1 td=$&tfall
let delay_ns = (t_out-t_cross)*1e9

* trip points of both stages, referred to vin
* The first stage's switching point is y during auto-zero, where x = y. The
* second stage trips where out crosses mid-swing. Both are read on vin as
* y passes them, so the figure is the second stage's share of the offset.
meas tran v_sw       find v(xslow.y) at=$&taz
meas tran vin_first  find v(vin_slow) when v(xslow.y)=$&v_sw rise=1 td=$&tnear
meas tran vin_second find v(vin_slow) when v(out_slow)=$&half fall=1 td=$&tnear
meas tran v_trip     find v(xslow.y) when v(out_slow)=$&half fall=1 td=$&tnear
let trip_difference_mv = (vin_second-vin_first)*1000

* hand check of the two stages
* y follows the DC curve of the first stage, of gain A1 and output
* resistance A1 / g_m, so it lags a ramp of x by tau1 = C_y A1 / g_m. The
* second stage's input device is M1's size at M1's current, so past its trip
* point it sinks g_m A1 slope_x t more than M8 passes, and out falls by half
* the supply after t2 = sqrt(vdd C_out / (g_m A1 slope_x)). g_m is M1's
* alone, from the replicas, and A1 is read on the slowed comparator 5 mV of
* vin either side of its first trip point. The delay compared is taken from
* the moment x falls through its switching point, so the offset stays out.
meas tran gm_v_low  find v(gm_low)  at=$&taz
meas tran gm_v_high find v(gm_high) at=$&taz
let g_m = 0.1*ibias/(gm_v_high-gm_v_low)
meas tran t_first when v(xslow.y)=$&v_sw rise=1 td=$&tnear
let t_above = t_first-5u
let t_below = t_first+5u
meas tran x_above find v(xslow.x) at=$&t_above
meas tran x_below find v(xslow.x) at=$&t_below
meas tran y_above find v(xslow.y) at=$&t_above
meas tran y_below find v(xslow.y) at=$&t_below
let a1 = (y_below-y_above)/(x_above-x_below)
meas tran v_az    find v(xdut.y) at=$&taz
meas tran t_x     when v(xdut.x)=$&v_az fall=1 td=$&tfall
meas tran x_early find v(xdut.x) at=$&tcross_early
meas tran x_cross find v(xdut.x) at=$&tcross
let slope_x = (x_early-x_cross)/20e-9
let tau1_ns = 1e9*c_y*a1/g_m
let t2_ns   = 1e9*sqrt(2*c_out*half/(g_m*a1*slope_x))
let delay_x_ns    = (t_out-t_x)*1e9
let delay_hand_ns = tau1_ns+t2_ns
let delay_ratio   = delay_x_ns/delay_hand_ns

print idd_az_ua delay_ns v_sw v_trip trip_difference_mv g_m a1 slope_x tau1_ns t2_ns delay_x_ns delay_hand_ns delay_ratio
.endc

.end
