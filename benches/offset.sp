comparator offset testbench
* ----------------------------------------------------------------------
* offset.sp                        residual offset after auto-zero
* ----------------------------------------------------------------------

* The supply, the bias current, the levels and the kit's constants come
* from the kit's file, which the configuration includes ahead of the deck.

.param hold=150u
.param taz=1u tedge=10n tstep=100n
.param fast=10m/1u slow=1m/1u near=20m
.param tframe={hold+40u}

* frame timing
.param tend1={taz+tedge}
.param tend2={tframe+taz+tedge}
.param tcross1={tend1+hold}
.param tcross2={tend2+hold}
.param tend3={2*tframe+taz+tedge}
.param tend4={3*tframe+taz+tedge}
.param tcross3={tend3+hold}
.param tcross4={tend4+hold}

* approach to the crossing
* The falling approach takes (vreset - vref - near) / fast + near / slow. A
* hold shorter than that plus 0.4 us starts it nearer V_ref, first shortening
* the fast part to one step time and then the slow part. For longer holds the
* stimulus is the same for every hold.
.param room={hold-0.4u}
.param nearby={min(near, slow*(room-tstep))}
.param tnear={nearby/slow}
.param tfar={min((vreset-vref-nearby)/fast, room-tnear)}
.param trise={min((vref-nearby-vmin)/fast, room-tnear)}
.param vtop={vref+nearby+fast*tfar}
.param vbottom={vref-nearby-fast*trise}

* step frames of the delay hand check
* They are off by default. The control block sets vtrip and overdrive from
* the ramp frames' crossings and then runs the bench a second time.
.param step_frames=0 vtrip={vref} overdrive=0
.param tedge_step=1n tsettle={min(2u, room/2)}

* Tolerances are tightened because x floats after auto-zero. At the
* defaults the stored level moves with the time step by up to 3 mV.
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18

xdut vin vramp az az_b out out_b vbias vdd vss comparator

* bias generator, outside the block
* The kit's diode-connected PMOS of the sources' size, fed by an ideal sink,
* holds vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the comparator's.
vvdd_bias vdd_bias 0 {vdd}
xbias     vbias    vdd_bias bias_generator
ibias     vbias    0 {ibias}

* supplies and reference line
* vramp stays at vline.
vvdd   vdd   0 {vdd}
vvss   vss   0 0
vvramp vramp 0 {vline}

* auto-zero phases
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend1} 0 {tframe-tedge} 0 {tframe} {vdd} {tend2-tedge} {vdd} {tend2} 0
+ {2*tframe-tedge} 0 {2*tframe} {vdd} {tend3-tedge} {vdd} {tend3} 0
+ {3*tframe-tedge} 0 {3*tframe} {vdd} {tend4-tedge} {vdd} {tend4} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend1} {vdd} {tframe-tedge} {vdd} {tframe} 0 {tend2-tedge} 0 {tend2} {vdd}
+ {2*tframe-tedge} {vdd} {2*tframe} 0 {tend3-tedge} 0 {tend3} {vdd}
+ {3*tframe-tedge} {vdd} {3*tframe} 0 {tend4-tedge} 0 {tend4} {vdd})

* falling frame, rising frame, then the step frames
* vin rests at vref during auto-zero, so vref is the stored trip point. The
* falling frame starts from vreset and the rising frame from vmin.
* The ramp slows to 1 mV/us for the last 20 mV before V_ref so that the
* comparator delay adds little to the crossing.
vvin vin 0 pwl(
+ 0                     {vref}
+ {tend1+0.2u}          {vref}
+ {tend1+0.2u+tstep}    {vtop}
+ {tcross1-tnear-tfar}  {vtop}
+ {tcross1-tnear}       {vref+nearby}
+ {tcross1+tnear}       {vref-nearby}
+ {tcross1+tnear+8u}    {vref-nearby-80m}
+ {tframe-2u}           {vref-nearby-80m}
+ {tframe-2u+tstep}     {vref}
+ {tend2+0.2u}          {vref}
+ {tend2+0.2u+tstep}    {vbottom}
+ {tcross2-tnear-trise} {vbottom}
+ {tcross2-tnear}       {vref-nearby}
+ {tcross2+tnear}       {vref+nearby}
+ {tcross2+tnear+8u}    {vref+nearby+80m}
+ {2*tframe-2u}         {vref+nearby+80m}
+ {2*tframe-2u+tstep}   {vref}
+ {tend3+0.2u}          {vref}
+ {tend3+0.2u+tstep}    {vtop}
+ {tcross3-tnear-tfar}  {vtop}
+ {tcross3-tsettle}     {vtrip+overdrive}
+ {tcross3}             {vtrip+overdrive}
+ {tcross3+tedge_step}  {vtrip-overdrive}
+ {3*tframe-2u}         {vtrip-overdrive}
+ {3*tframe-2u+tstep}   {vref}
+ {tend4+0.2u}          {vref}
+ {tend4+0.2u+tstep}    {vbottom}
+ {tcross4-tnear-trise} {vbottom}
+ {tcross4-tsettle}     {vtrip-overdrive}
+ {tcross4}             {vtrip-overdrive}
+ {tcross4+tedge_step}  {vtrip+overdrive}
+ )

.tran 10n {tcross2+tnear+10u} 0 0.5u

* crossings at mid-swing of out
.meas tran vin_fall find v(vin) when v(out)={vdd/2} fall=1 td={tend1+2u}
.meas tran vin_rise find v(vin) when v(out)={vdd/2} rise=1 td={tend2+2u}

* figures
.meas tran vos_fall_mv   param='(vin_fall-vref)*1000'
.meas tran vos_rise_mv   param='(vin_rise-vref)*1000'
.meas tran vos_mv        param='vos_fall_mv'
.meas tran delay_term_mv param='(vin_fall-vin_rise)*500'

.csparam step_frames = {step_frames}
.csparam half        = {vdd/2}
.csparam tstart1     = {tend1+2u}
.csparam tstart2     = {tend2+2u}
.csparam tcross3     = {tcross3}
.csparam tcross4     = {tcross4}
.csparam tedge_step  = {tedge_step}
.csparam tstop       = {tcross4+10u}

* delay hand check
* The ramp frames cross at trip + slope t, so the delay term is
* (slope_fall t_fall - slope_rise t_rise) / 2. Over its delay t the ramp's
* overdrive grows from zero to slope t, so each step frame takes vin across the
* midpoint of the crossings by a quarter of their difference either way, the
* ramp's mean overdrive over its delay. While the stages are linear the ramp's
* delay is the sum of their time constants and the step's is the time to half
* its swing, a little less than that sum. Both shorten alike as the overdrive
* makes the stages slew, so the ratio lies near 1. The midpoint lies
* slope (t_rise - t_fall) / 2 off the trip point and tilts the two steps'
* overdrives in opposite senses, so only the mean of the step delays holds.
.control
if step_frames > 0
  run
  meas tran crossing_fall find v(vin) when v(out)=$&half fall=1 td=$&tstart1
  meas tran crossing_rise find v(vin) when v(out)=$&half rise=1 td=$&tstart2
  let vin_slope = deriv(v(vin))
  meas tran slope_fall find vin_slope when v(out)=$&half fall=1 td=$&tstart1
  meas tran slope_rise find vin_slope when v(out)=$&half rise=1 td=$&tstart2
  let trip = (crossing_fall+crossing_rise)/2
  let step_overdrive = abs(crossing_rise-crossing_fall)/4
  alterparam vtrip = $&trip
  alterparam overdrive = $&step_overdrive
  reset

  tran 10n $&tstop 0 0.5u
  meas tran step_fall trig at=$&tcross3 targ v(out) val=$&half fall=1 td=$&tcross3
  meas tran step_rise trig at=$&tcross4 targ v(out) val=$&half rise=1 td=$&tcross4
  let step_delay_fall_ns = (step_fall-tedge_step/2)*1e9
  let step_delay_rise_ns = (step_rise-tedge_step/2)*1e9
  let delay_hand_mv      = (tran1.slope_fall*step_delay_fall_ns-tran1.slope_rise*step_delay_rise_ns)*500e-9
  let delay_term_ratio   = (tran1.crossing_fall-tran1.crossing_rise)*500/delay_hand_mv
  let overdrive_mv       = tran1.step_overdrive*1000
  print overdrive_mv step_delay_fall_ns step_delay_rise_ns delay_hand_mv delay_term_ratio

  * The measures of the deck would otherwise run the bench a third time.
  quit
end
.endc

.end
