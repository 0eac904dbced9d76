comparator with one nfet more than the layout draws
* ----------------------------------------------------------------------
* comparator_extra_nfet.spice      comparator netlist plus one nfet
* ----------------------------------------------------------------------
* The comparator's schematic netlist, copied from xschem's output without its
* path line, with XM12 added.

.subckt comparator vin vramp az az_b out out_b vbias vdd vss
*.PININFO vin:I vramp:I az:I az_b:I out:O out_b:O vbias:I vdd:B vss:B
XC1 x vin sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC2 x vin sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC3 x vin sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC4 x vin sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC5 x vramp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC6 x vramp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC7 x vramp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC8 x vramp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XM2 y vbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 m=1
XM1 y x vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.26 nf=1 m=1
XM4 x az_b x vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XM3 y az x vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.84 nf=1 m=1
XM5 y az_b y vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XM9 n1 az vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XM8 out vbias n1 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 m=1
XM6 out y vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.26 nf=1 m=1
XM7 out az vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM11 out_b out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XM10 out_b out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM12 out_b out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
