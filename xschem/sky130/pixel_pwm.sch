v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pixel_pwm.sch                    PWM pixel around the comparator
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 100 -700 0 0 {name=D1
model=diode_pw2nd_05v5
area=81
perim=36
spiceprefix=X
}
N 100 -730 100 -760 {lab=pd}
C {lab_pin.sym} 100 -760 3 0 {name=l1 sig_type=std_logic lab=pd}
N 100 -670 100 -640 {lab=vss}
C {lab_pin.sym} 100 -640 1 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MRSTNM
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -830 320 -860 {lab=vrst}
C {lab_pin.sym} 320 -860 3 0 {name=l3 sig_type=std_logic lab=vrst}
N 320 -770 320 -740 {lab=pd}
C {lab_pin.sym} 320 -740 1 0 {name=l4 sig_type=std_logic lab=pd}
N 280 -800 240 -800 {lab=rst}
C {lab_pin.sym} 240 -800 0 0 {name=l5 sig_type=std_logic lab=rst}
N 320 -800 360 -800 {lab=vss}
C {lab_pin.sym} 360 -800 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=MRSTNDA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -830 520 -860 {lab=vrst}
C {lab_pin.sym} 520 -860 3 0 {name=l7 sig_type=std_logic lab=vrst}
N 520 -770 520 -740 {lab=vrst}
C {lab_pin.sym} 520 -740 1 0 {name=l8 sig_type=std_logic lab=vrst}
N 480 -800 440 -800 {lab=rst_b}
C {lab_pin.sym} 440 -800 0 0 {name=l9 sig_type=std_logic lab=rst_b}
N 520 -800 560 -800 {lab=vss}
C {lab_pin.sym} 560 -800 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -800 0 0 {name=MRSTNDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 720 -830 720 -860 {lab=pd}
C {lab_pin.sym} 720 -860 3 0 {name=l11 sig_type=std_logic lab=pd}
N 720 -770 720 -740 {lab=pd}
C {lab_pin.sym} 720 -740 1 0 {name=l12 sig_type=std_logic lab=pd}
N 680 -800 640 -800 {lab=rst_b}
C {lab_pin.sym} 640 -800 0 0 {name=l13 sig_type=std_logic lab=rst_b}
N 720 -800 760 -800 {lab=vss}
C {lab_pin.sym} 760 -800 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MRSTPM
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -630 320 -660 {lab=vrst}
C {lab_pin.sym} 320 -660 3 0 {name=l15 sig_type=std_logic lab=vrst}
N 320 -570 320 -540 {lab=pd}
C {lab_pin.sym} 320 -540 1 0 {name=l16 sig_type=std_logic lab=pd}
N 280 -600 240 -600 {lab=rst_b}
C {lab_pin.sym} 240 -600 0 0 {name=l17 sig_type=std_logic lab=rst_b}
N 320 -600 360 -600 {lab=vdd}
C {lab_pin.sym} 360 -600 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MRSTPDA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -630 520 -660 {lab=vrst}
C {lab_pin.sym} 520 -660 3 0 {name=l19 sig_type=std_logic lab=vrst}
N 520 -570 520 -540 {lab=vrst}
C {lab_pin.sym} 520 -540 1 0 {name=l20 sig_type=std_logic lab=vrst}
N 480 -600 440 -600 {lab=rst}
C {lab_pin.sym} 440 -600 0 0 {name=l21 sig_type=std_logic lab=rst}
N 520 -600 560 -600 {lab=vdd}
C {lab_pin.sym} 560 -600 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MRSTPDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 720 -630 720 -660 {lab=pd}
C {lab_pin.sym} 720 -660 3 0 {name=l23 sig_type=std_logic lab=pd}
N 720 -570 720 -540 {lab=pd}
C {lab_pin.sym} 720 -540 1 0 {name=l24 sig_type=std_logic lab=pd}
N 680 -600 640 -600 {lab=rst}
C {lab_pin.sym} 640 -600 0 0 {name=l25 sig_type=std_logic lab=rst}
N 720 -600 760 -600 {lab=vdd}
C {lab_pin.sym} 760 -600 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {comparator.sym} 1100 -700 0 0 {name=x1}
N 980 -760 940 -760 {lab=pd}
C {lab_pin.sym} 940 -760 0 0 {name=l27 sig_type=std_logic lab=pd}
N 980 -720 940 -720 {lab=vramp}
C {lab_pin.sym} 940 -720 0 0 {name=l28 sig_type=std_logic lab=vramp}
N 980 -680 940 -680 {lab=az}
C {lab_pin.sym} 940 -680 0 0 {name=l29 sig_type=std_logic lab=az}
N 980 -640 940 -640 {lab=az_b}
C {lab_pin.sym} 940 -640 0 0 {name=l30 sig_type=std_logic lab=az_b}
N 1220 -720 1260 -720 {lab=out}
C {lab_pin.sym} 1260 -720 0 1 {name=l31 sig_type=std_logic lab=out}
N 1220 -680 1260 -680 {lab=out_b}
C {lab_pin.sym} 1260 -680 0 1 {name=l32 sig_type=std_logic lab=out_b}
N 1100 -800 1100 -830 {lab=vdd}
C {lab_pin.sym} 1100 -830 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 1100 -600 1100 -570 {lab=vss}
C {lab_pin.sym} 1100 -570 1 0 {name=l34 sig_type=std_logic lab=vss}
N 1040 -600 1040 -570 {lab=vbias}
C {lab_pin.sym} 1040 -570 1 0 {name=l85 sig_type=std_logic lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MSWNM
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -830 1420 -860 {lab=vfunc}
C {lab_pin.sym} 1420 -860 3 0 {name=l35 sig_type=std_logic lab=vfunc}
N 1420 -770 1420 -740 {lab=hold}
C {lab_pin.sym} 1420 -740 1 0 {name=l36 sig_type=std_logic lab=hold}
N 1380 -800 1340 -800 {lab=out}
C {lab_pin.sym} 1340 -800 0 0 {name=l37 sig_type=std_logic lab=out}
N 1420 -800 1460 -800 {lab=vss}
C {lab_pin.sym} 1460 -800 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=MSWNDA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 -830 1620 -860 {lab=vfunc}
C {lab_pin.sym} 1620 -860 3 0 {name=l39 sig_type=std_logic lab=vfunc}
N 1620 -770 1620 -740 {lab=vfunc}
C {lab_pin.sym} 1620 -740 1 0 {name=l40 sig_type=std_logic lab=vfunc}
N 1580 -800 1540 -800 {lab=out_b}
C {lab_pin.sym} 1540 -800 0 0 {name=l41 sig_type=std_logic lab=out_b}
N 1620 -800 1660 -800 {lab=vss}
C {lab_pin.sym} 1660 -800 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=MSWNDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 -830 1820 -860 {lab=hold}
C {lab_pin.sym} 1820 -860 3 0 {name=l43 sig_type=std_logic lab=hold}
N 1820 -770 1820 -740 {lab=hold}
C {lab_pin.sym} 1820 -740 1 0 {name=l44 sig_type=std_logic lab=hold}
N 1780 -800 1740 -800 {lab=out_b}
C {lab_pin.sym} 1740 -800 0 0 {name=l45 sig_type=std_logic lab=out_b}
N 1820 -800 1860 -800 {lab=vss}
C {lab_pin.sym} 1860 -800 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MSWPM
W=1.68
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 -630 1420 -660 {lab=vfunc}
C {lab_pin.sym} 1420 -660 3 0 {name=l47 sig_type=std_logic lab=vfunc}
N 1420 -570 1420 -540 {lab=hold}
C {lab_pin.sym} 1420 -540 1 0 {name=l48 sig_type=std_logic lab=hold}
N 1380 -600 1340 -600 {lab=out_b}
C {lab_pin.sym} 1340 -600 0 0 {name=l49 sig_type=std_logic lab=out_b}
N 1420 -600 1460 -600 {lab=vdd}
C {lab_pin.sym} 1460 -600 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MSWPDA
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 -630 1620 -660 {lab=vfunc}
C {lab_pin.sym} 1620 -660 3 0 {name=l51 sig_type=std_logic lab=vfunc}
N 1620 -570 1620 -540 {lab=vfunc}
C {lab_pin.sym} 1620 -540 1 0 {name=l52 sig_type=std_logic lab=vfunc}
N 1580 -600 1540 -600 {lab=out}
C {lab_pin.sym} 1540 -600 0 0 {name=l53 sig_type=std_logic lab=out}
N 1620 -600 1660 -600 {lab=vdd}
C {lab_pin.sym} 1660 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MSWPDB
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1820 -630 1820 -660 {lab=hold}
C {lab_pin.sym} 1820 -660 3 0 {name=l55 sig_type=std_logic lab=hold}
N 1820 -570 1820 -540 {lab=hold}
C {lab_pin.sym} 1820 -540 1 0 {name=l56 sig_type=std_logic lab=hold}
N 1780 -600 1740 -600 {lab=out}
C {lab_pin.sym} 1740 -600 0 0 {name=l57 sig_type=std_logic lab=out}
N 1820 -600 1860 -600 {lab=vdd}
C {lab_pin.sym} 1860 -600 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -700 0 0 {name=C1 model=cap_mim_m3_1 W=10.32 L=10.32 MF=1 spiceprefix=X}
N 2100 -730 2100 -760 {lab=hold}
C {lab_pin.sym} 2100 -760 3 0 {name=l59 sig_type=std_logic lab=hold}
N 2100 -670 2100 -640 {lab=vss}
C {lab_pin.sym} 2100 -640 1 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -800 0 0 {name=MSELNM
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2320 -830 2320 -860 {lab=hold}
C {lab_pin.sym} 2320 -860 3 0 {name=l61 sig_type=std_logic lab=hold}
N 2320 -770 2320 -740 {lab=col}
C {lab_pin.sym} 2320 -740 1 0 {name=l62 sig_type=std_logic lab=col}
N 2280 -800 2240 -800 {lab=sel}
C {lab_pin.sym} 2240 -800 0 0 {name=l63 sig_type=std_logic lab=sel}
N 2320 -800 2360 -800 {lab=vss}
C {lab_pin.sym} 2360 -800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -800 0 0 {name=MSELNDA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2520 -830 2520 -860 {lab=hold}
C {lab_pin.sym} 2520 -860 3 0 {name=l65 sig_type=std_logic lab=hold}
N 2520 -770 2520 -740 {lab=hold}
C {lab_pin.sym} 2520 -740 1 0 {name=l66 sig_type=std_logic lab=hold}
N 2480 -800 2440 -800 {lab=sel_b}
C {lab_pin.sym} 2440 -800 0 0 {name=l67 sig_type=std_logic lab=sel_b}
N 2520 -800 2560 -800 {lab=vss}
C {lab_pin.sym} 2560 -800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=MSELNDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 -830 2720 -860 {lab=col}
C {lab_pin.sym} 2720 -860 3 0 {name=l69 sig_type=std_logic lab=col}
N 2720 -770 2720 -740 {lab=col}
C {lab_pin.sym} 2720 -740 1 0 {name=l70 sig_type=std_logic lab=col}
N 2680 -800 2640 -800 {lab=sel_b}
C {lab_pin.sym} 2640 -800 0 0 {name=l71 sig_type=std_logic lab=sel_b}
N 2720 -800 2760 -800 {lab=vss}
C {lab_pin.sym} 2760 -800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=MSELPM
W=1.26
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2320 -630 2320 -660 {lab=hold}
C {lab_pin.sym} 2320 -660 3 0 {name=l73 sig_type=std_logic lab=hold}
N 2320 -570 2320 -540 {lab=col}
C {lab_pin.sym} 2320 -540 1 0 {name=l74 sig_type=std_logic lab=col}
N 2280 -600 2240 -600 {lab=sel_b}
C {lab_pin.sym} 2240 -600 0 0 {name=l75 sig_type=std_logic lab=sel_b}
N 2320 -600 2360 -600 {lab=vdd}
C {lab_pin.sym} 2360 -600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=MSELPDA
W=0.63
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2520 -630 2520 -660 {lab=hold}
C {lab_pin.sym} 2520 -660 3 0 {name=l77 sig_type=std_logic lab=hold}
N 2520 -570 2520 -540 {lab=hold}
C {lab_pin.sym} 2520 -540 1 0 {name=l78 sig_type=std_logic lab=hold}
N 2480 -600 2440 -600 {lab=sel}
C {lab_pin.sym} 2440 -600 0 0 {name=l79 sig_type=std_logic lab=sel}
N 2520 -600 2560 -600 {lab=vdd}
C {lab_pin.sym} 2560 -600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MSELPDB
W=0.63
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2720 -630 2720 -660 {lab=col}
C {lab_pin.sym} 2720 -660 3 0 {name=l81 sig_type=std_logic lab=col}
N 2720 -570 2720 -540 {lab=col}
C {lab_pin.sym} 2720 -540 1 0 {name=l82 sig_type=std_logic lab=col}
N 2680 -600 2640 -600 {lab=sel}
C {lab_pin.sym} 2640 -600 0 0 {name=l83 sig_type=std_logic lab=sel}
N 2720 -600 2760 -600 {lab=vdd}
C {lab_pin.sym} 2760 -600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {iopin.sym} 40 -1260 0 0 {name=p1 lab=pd}
C {ipin.sym} 40 -1230 0 0 {name=p2 lab=vrst}
C {ipin.sym} 40 -1200 0 0 {name=p3 lab=rst}
C {ipin.sym} 40 -1170 0 0 {name=p4 lab=rst_b}
C {ipin.sym} 40 -1140 0 0 {name=p5 lab=az}
C {ipin.sym} 40 -1110 0 0 {name=p6 lab=az_b}
C {ipin.sym} 40 -1080 0 0 {name=p7 lab=vramp}
C {ipin.sym} 40 -1050 0 0 {name=p15 lab=vbias}
C {ipin.sym} 200 -1260 0 0 {name=p8 lab=vfunc}
C {opin.sym} 200 -1230 0 0 {name=p9 lab=out}
C {ipin.sym} 200 -1200 0 0 {name=p10 lab=sel}
C {ipin.sym} 200 -1170 0 0 {name=p11 lab=sel_b}
C {iopin.sym} 200 -1140 0 0 {name=p12 lab=col}
C {iopin.sym} 200 -1110 0 0 {name=p13 lab=vdd}
C {iopin.sym} 200 -1080 0 0 {name=p14 lab=vss}
