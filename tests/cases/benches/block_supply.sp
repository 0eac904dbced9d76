comparator bench whose generator shares the comparator's supply
* ----------------------------------------------------------------------
* block_supply.sp                  generator fed from the block's vdd
* ----------------------------------------------------------------------
.param ibias=3u
xdut  vin vramp az az_b out out_b vbias vdd vss comparator
vvdd  vdd   0 1.8
xbias vbias vdd bias_generator
ibias vbias 0 {ibias}
.end
