comparator bench with one generator for two comparators
* ----------------------------------------------------------------------
* shared.sp                        two comparators on one vbias node
* ----------------------------------------------------------------------
.param ibias=3u
xdut  vin vramp az az_b out  out_b  vbias vdd vss comparator
xslow vin vramp az az_b out2 out_b2 vbias vdd vss comparator
vvdd_bias vdd_bias 0 1.8
xbias     vbias    vbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias     vbias    0 {ibias}
.end
