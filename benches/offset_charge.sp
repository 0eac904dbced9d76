comparator charge hand check testbench
* ----------------------------------------------------------------------
* offset_charge.sp                 known charge on x against Q / C_IN
* ----------------------------------------------------------------------

* The supply, the bias current, the levels and the kit's constants come
* from the kit's file, which the configuration includes ahead of the deck.

.param hold=150u
.param taz=1u tedge=10n tstep=100n
.param fast=10m/1u slow=1m/1u near=20m
.param cq=1f dvq=0.32

* frame timing
.param tend1={taz+tedge}
.param tcharge={tend1+2u}
.param tcross1={tend1+hold}
.param tnear={near/slow}
.param tfar={(vreset-vref-near)/fast}

* unit capacitance
* C_IN holds units squares of side unit um. The model widens each side by
* mim_grow() um and counts mim_area() F/um2 and mim_edge F/um of perimeter.
.param side={unit+mim_grow()}
.param cunit={mim_area()*side*side+mim_edge*4*side}

.csparam tstart = {tend1+2u+tstep}
.csparam half   = {vdd/2}
.csparam charge = {cq*dvq}
.csparam cin    = {units*cunit}
.csparam vstep  = {dvq}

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
vaz   az   0 pwl(0 {vdd} {taz} {vdd} {tend1} 0)
vaz_b az_b 0 pwl(0 0 {taz} 0 {tend1} {vdd})

* falling frame
* vin rests at vref during auto-zero, so vref is the stored trip point, and
* the frame starts from vreset.
vvin vin 0 pwl(
+ 0                     {vref}
+ {tend1+0.2u}          {vref}
+ {tend1+0.2u+tstep}    {vreset}
+ {tcross1-tnear-tfar}  {vreset}
+ {tcross1-tnear}       {vref+near}
+ {tcross1+tnear}       {vref-near}
+ {tcross1+tnear+10u}   {vref-near-100m}
+ )

* charge injector on x
* The step is scaled by the gain of echarge, so the second run changes a
* source only and keeps the mismatch sample of the first.
vunit  unit 0 pwl(0 0 {tcharge} 0 {tcharge+tstep} 1)
echarge q 0 unit 0 0
cq      q xdut.x {cq}

.tran 10n {tcross1+tnear+10u} 0 0.5u

.control
run
meas tran vin_plain find v(vin) when v(out)=$&half fall=1 td=$&tstart
alter @echarge[gain] = $&vstep
run
meas tran vin_charged find v(vin) when v(out)=$&half fall=1 td=$&tstart
let charge_shift_mv    = (vin_charged - tran1.vin_plain)*1000
let charge_expected_mv = -charge/cin*1000
let charge_ratio       = charge_shift_mv/charge_expected_mv
print charge_shift_mv charge_expected_mv charge_ratio
.endc

.end
