v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pixel_pwm.sym                    PWM pixel symbol, pins in port order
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
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 120 -160 140 -160 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 80 140 80 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=pd dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vrst dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=rst dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=rst_b dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=az dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=az_b dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=vramp dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=vbias dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=vfunc dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=out dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=sel dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=sel_b dir=in}
B 5 137.5 77.5 142.5 82.5 {name=col dir=inout}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {pd} -115 -166 0 0 0.2 0.2 {}
T {vrst} -115 -126 0 0 0.2 0.2 {}
T {rst} -115 -86 0 0 0.2 0.2 {}
T {rst_b} -115 -46 0 0 0.2 0.2 {}
T {az} -115 -6 0 0 0.2 0.2 {}
T {az_b} -115 34 0 0 0.2 0.2 {}
T {vramp} -115 74 0 0 0.2 0.2 {}
T {vfunc} -115 114 0 0 0.2 0.2 {}
T {vbias} -115 154 0 0 0.2 0.2 {}
T {out} 115 -166 0 1 0.2 0.2 {}
T {sel} 115 -46 0 1 0.2 0.2 {}
T {sel_b} 115 -6 0 1 0.2 0.2 {}
T {col} 115 74 0 1 0.2 0.2 {}
T {vdd} 5 -176 0 0 0.2 0.2 {}
T {vss} 5 164 0 0 0.2 0.2 {}
T {@symname} -50 -200 0 0 0.25 0.25 {}
T {@name} 50 185 0 0 0.2 0.2 {}
