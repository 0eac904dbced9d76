v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* comparator.sym                   comparator symbol, pins in port order
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 80 -60 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vin dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vramp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=az dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=az_b dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 117.5 17.5 122.5 22.5 {name=out_b dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=vbias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vin} -95 -66 0 0 0.2 0.2 {}
T {vramp} -95 -26 0 0 0.2 0.2 {}
T {az} -95 14 0 0 0.2 0.2 {}
T {az_b} -95 54 0 0 0.2 0.2 {}
T {out} 95 -26 0 1 0.2 0.2 {}
T {out_b} 95 14 0 1 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {vbias} -55 64 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 40 85 0 0 0.2 0.2 {}
