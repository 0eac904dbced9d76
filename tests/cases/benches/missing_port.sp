comparator bench with the port order before vbias
* ----------------------------------------------------------------------
* missing_port.sp                  comparator instance of eight ports
* ----------------------------------------------------------------------
.param ibias=3u
xdut vin vramp az az_b out out_b vdd vss comparator
.end
