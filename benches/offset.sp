comparator offset testbench
* ----------------------------------------------------------------------
* offset.sp                        residual offset after auto-zero
* ----------------------------------------------------------------------

.param vdd=1.8 hold=150u ibias=3u
.param vref=0.6 vreset=1.4 vmin=0.4 vline=0.9
.param taz=1u tedge=10n tstep=100n
.param fast=10m/1u slow=1m/1u near=20m
.param tframe={hold+40u}

* frame timing
.param tend1={taz+tedge}
.param tend2={tframe+taz+tedge}
.param tcross1={tend1+hold}
.param tcross2={tend2+hold}

* approach to the crossing
* A hold shorter than the whole approach (about 98 us) starts it nearer V_ref,
* first shortening the fast part to one step time and then the slow part.
* From 98.4 us up the stimulus is the same for every hold.
.param room={hold-0.4u}
.param nearby={min(near, slow*(room-tstep))}
.param tnear={nearby/slow}
.param tfar={min((vreset-vref-nearby)/fast, room-tnear)}
.param trise={min((vref-nearby-vmin)/fast, room-tnear)}
.param vtop={vref+nearby+fast*tfar}
.param vbottom={vref-nearby-fast*trise}

* Tolerances are tightened because x floats after auto-zero. At the
* defaults the stored level moves with the time step by up to 3 mV.
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18

xdut vin vramp az az_b out out_b vbias vdd vss comparator

* bias generator, outside the block
* A diode-connected PMOS of the sources' size, fed by an ideal sink, holds
* vbias a fixed voltage below vdd. Its own supply source carries vdd's
* waveform, so that its current is not counted as the comparator's.
vvdd_bias vdd_bias 0 {vdd}
xbias     vbias    vbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias     vbias    0 {ibias}

* supplies and reference line
vvdd   vdd   0 {vdd}
vvss   vss   0 0
vvramp vramp 0 {vline}

* auto-zero phases
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend1} 0 {tframe-tedge} 0 {tframe} {vdd} {tend2-tedge} {vdd} {tend2} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend1} {vdd} {tframe-tedge} {vdd} {tframe} 0 {tend2-tedge} 0 {tend2} {vdd})

* falling frame, then rising frame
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

.end
