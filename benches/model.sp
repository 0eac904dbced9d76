comparator model comparison testbench
* ----------------------------------------------------------------------
* model.sp                         Verilog-A model against the transistor level
* ----------------------------------------------------------------------

* The supply, the bias current, the levels and the kit's constants come
* from the kit's file, which the configuration includes ahead of the deck.

.param hold=150u
.param dramp=-100m dbias=-10m
.param taz=1u tedge=10n tstep=100n
.param fast=10m/1u slow=1m/1u near=20m
.param tframe={hold+100u}

* frame timing
* The second frame steps vramp by dramp after auto-zero, which moves the
* trip point to vref - dramp at a ratio of 1. The third steps vbias by
* dbias, and bias_trip is the comparator's trip shift for that step at tt,
* which only centres the slow part of the ramp.
.param vtrip2={vref-dramp}
.param vtrip3={vref+bias_trip}
.param tend1={taz+tedge}
.param tend2={tframe+taz+tedge}
.param tend3={2*tframe+taz+tedge}
.param tramp={tend2+0.5u}
.param tbias={tend3+0.5u}
.param tcross1={tend1+hold}
.param tcross2={tend2+hold}
.param tcross3={tend3+hold}
.param tnear={near/slow}
.param tfall1={tcross1-tnear-(vreset-vref-near)/fast}
.param tfall2={tcross2-tnear-(vreset-vtrip2-near)/fast}
.param tfall3={tcross3-tnear-(vreset-vtrip3-near)/fast}
.param tlow1={tcross1+tnear+(vref-near-vlow)/fast}
.param tlow2={tcross2+tnear+(vtrip2-near-vlow)/fast}
.param tlow3={tcross3+tnear+(vtrip3-near-vlow)/fast}

* Tolerances are tightened because x floats after auto-zero.
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18

xdut   vin vramp az az_b out       out_b       vbias vdd vss comparator
nmodel vin vramp az az_b out_model out_b_model vbias vdd vss comparator_model

* model_bias_ratio is the trip shift on vin per volt of rise of vdd - vbias,
* model_delay the decision delay for vin falling at 1 V/us and model_c_vin
* the load on vin.
.model comparator_model comparator bias_ratio={model_bias_ratio} delay={model_delay} c_vin={model_c_vin}

* bias generator, outside the block
* The kit's diode-connected PMOS of the sources' size, fed by an ideal sink,
* holds vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the comparator's. The
* step source carries no current, so it moves vbias by exactly dbias.
vvdd_bias  vdd_bias 0         {vdd}
xbias      bias_gen vdd_bias  bias_generator
ibias      bias_gen 0         {ibias}
vbias_step vbias    bias_gen  pwl(0 0 {tbias} 0 {tbias+tstep} {dbias})

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* auto-zero phases
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend1} 0
+                 {tframe-tedge} 0 {tframe} {vdd} {tend2-tedge} {vdd} {tend2} 0
+                 {2*tframe-tedge} 0 {2*tframe} {vdd} {tend3-tedge} {vdd} {tend3} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend1} {vdd}
+                 {tframe-tedge} {vdd} {tframe} 0 {tend2-tedge} 0 {tend2} {vdd}
+                 {2*tframe-tedge} {vdd} {2*tframe} 0 {tend3-tedge} 0 {tend3} {vdd})

* reference line, stepped in the second frame and restored for the third
* vramp rests at vline.
vvramp vramp 0 pwl(0 {vline} {tramp} {vline} {tramp+tstep} {vline+dramp}
+                  {2*tframe-2u} {vline+dramp} {2*tframe-2u+tstep} {vline})

* falling frames at a fixed vramp, after the vramp step and after the vbias step
* vin rests at vref during auto-zero, so vref is the stored trip point, and
* each frame falls from vreset to vlow. The ramp slows to 1 mV/us for the
* last 20 mV before each trip point so that the delays of the two
* comparators add little to the crossing.
vvin vin 0 pwl(
+ 0                     {vref}
+ {tend1+0.2u}          {vref}
+ {tend1+0.2u+tstep}    {vreset}
+ {tfall1}              {vreset}
+ {tcross1-tnear}       {vref+near}
+ {tcross1+tnear}       {vref-near}
+ {tlow1}               {vlow}
+ {tframe-2u}           {vlow}
+ {tframe-2u+tstep}     {vref}
+ {tend2+0.2u}          {vref}
+ {tend2+0.2u+tstep}    {vreset}
+ {tfall2}              {vreset}
+ {tcross2-tnear}       {vtrip2+near}
+ {tcross2+tnear}       {vtrip2-near}
+ {tlow2}               {vlow}
+ {2*tframe-2u}         {vlow}
+ {2*tframe-2u+tstep}   {vref}
+ {tend3+0.2u}          {vref}
+ {tend3+0.2u+tstep}    {vreset}
+ {tfall3}              {vreset}
+ {tcross3-tnear}       {vtrip3+near}
+ {tcross3+tnear}       {vtrip3-near}
+ {tlow3}               {vlow}
+ )

.tran 10n {tlow3+1u} 0 0.5u

* trip inputs, out at mid-swing in either direction
* Each crossing is searched only while vin falls from V_reset to vlow, so a
* comparator that does not trip in that range fails the measure.
.meas tran trip_v       find v(vin) when v(out)={vdd/2}       cross=1 from={tfall1} to={tlow1}
.meas tran model_trip_v find v(vin) when v(out_model)={vdd/2} cross=1 from={tfall1} to={tlow1}
.meas tran step_v       find v(vin) when v(out)={vdd/2}       cross=1 from={tfall2} to={tlow2}
.meas tran model_step_v find v(vin) when v(out_model)={vdd/2} cross=1 from={tfall2} to={tlow2}
.meas tran bias_v       find v(vin) when v(out)={vdd/2}       cross=1 from={tfall3} to={tlow3}
.meas tran model_bias_v find v(vin) when v(out_model)={vdd/2} cross=1 from={tfall3} to={tlow3}

* sense, +1 when out is high above the trip point and low below it
.meas tran out_above       find v(out)       at={tfall1}
.meas tran out_below       find v(out)       at={tlow1}
.meas tran model_out_above find v(out_model) at={tfall1}
.meas tran model_out_below find v(out_model) at={tlow1}
.meas tran sense           param='(sgn(out_above-vdd/2)-sgn(out_below-vdd/2))/2'
.meas tran model_sense     param='(sgn(model_out_above-vdd/2)-sgn(model_out_below-vdd/2))/2'
.meas tran sense_agree     param='sense*model_sense'

* figures
.meas tran vos_mv          param='(trip_v-vref)*1000'
.meas tran model_vos_mv    param='(model_trip_v-vref)*1000'
.meas tran trip_error_mv   param='(model_trip_v-trip_v)*1000'
.meas tran shift_mv        param='(step_v-trip_v)*1000'
.meas tran model_shift_mv  param='(model_step_v-model_trip_v)*1000'
.meas tran shift_error_mv  param='model_shift_mv-shift_mv'
.meas tran bias_shift_mv        param='(bias_v-trip_v)*1000'
.meas tran model_bias_shift_mv  param='(model_bias_v-model_trip_v)*1000'
.meas tran bias_shift_error_mv  param='model_bias_shift_mv-bias_shift_mv'

.end
