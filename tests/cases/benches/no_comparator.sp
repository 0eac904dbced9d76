bench without a comparator or pixel
* ----------------------------------------------------------------------
* no_comparator.sp                 a generator alone
* ----------------------------------------------------------------------
.param ibias=3u
vvdd_bias vdd_bias 0 1.8
xbias     vbias    vbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=1
ibias     vbias    0 {ibias}
.end
