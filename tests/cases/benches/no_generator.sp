comparator bench without its bias generator
* ----------------------------------------------------------------------
* no_generator.sp                  vbias on the comparator, driven by nothing
* ----------------------------------------------------------------------
.param ibias=3u
xdut vin vramp az az_b out out_b vbias vdd vss comparator
vvdd vdd 0 1.8
.end
