v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* comparator.sch                   auto-zeroed inverter comparator, SG13G2
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 100 -590 100 -620 {lab=x}
N 100 -530 100 -500 {lab=vin}
N 220 -590 220 -620 {lab=x}
N 220 -530 220 -500 {lab=vin}
N 340 -590 340 -620 {lab=x}
N 340 -530 340 -500 {lab=vin}
N 460 -590 460 -620 {lab=x}
N 460 -530 460 -500 {lab=vin}
N 100 -390 100 -420 {lab=x}
N 100 -330 100 -300 {lab=vramp}
N 220 -390 220 -420 {lab=x}
N 220 -330 220 -300 {lab=vramp}
N 340 -390 340 -420 {lab=x}
N 340 -330 340 -300 {lab=vramp}
N 460 -390 460 -420 {lab=x}
N 460 -330 460 -300 {lab=vramp}
N 700 -590 700 -620 {lab=vdd}
N 700 -530 700 -500 {lab=y}
N 660 -560 620 -560 {lab=vbias}
N 700 -560 740 -560 {lab=vdd}
N 700 -390 700 -420 {lab=y}
N 700 -330 700 -300 {lab=vss}
N 660 -360 620 -360 {lab=x}
N 700 -360 740 -360 {lab=vss}
N 900 -590 900 -620 {lab=x}
N 900 -530 900 -500 {lab=x}
N 860 -560 820 -560 {lab=az_b}
N 900 -560 940 -560 {lab=vss}
N 900 -390 900 -420 {lab=y}
N 900 -330 900 -300 {lab=x}
N 860 -360 820 -360 {lab=az}
N 900 -360 940 -360 {lab=vss}
N 900 -190 900 -220 {lab=y}
N 900 -130 900 -100 {lab=y}
N 860 -160 820 -160 {lab=az_b}
N 900 -160 940 -160 {lab=vss}
N 1140 -690 1140 -720 {lab=vdd}
N 1140 -630 1140 -600 {lab=n1}
N 1100 -660 1060 -660 {lab=az}
N 1140 -660 1180 -660 {lab=vdd}
N 1140 -530 1140 -560 {lab=n1}
N 1140 -470 1140 -440 {lab=out}
N 1100 -500 1060 -500 {lab=vbias}
N 1140 -500 1180 -500 {lab=vdd}
N 1140 -330 1140 -360 {lab=out}
N 1140 -270 1140 -240 {lab=vss}
N 1100 -300 1060 -300 {lab=y}
N 1140 -300 1180 -300 {lab=vss}
N 1340 -330 1340 -360 {lab=out}
N 1340 -270 1340 -240 {lab=vss}
N 1300 -300 1260 -300 {lab=az}
N 1340 -300 1380 -300 {lab=vss}
N 1540 -590 1540 -620 {lab=vdd}
N 1540 -530 1540 -500 {lab=out_b}
N 1500 -560 1460 -560 {lab=out}
N 1540 -560 1580 -560 {lab=vdd}
N 1540 -390 1540 -420 {lab=out_b}
N 1540 -330 1540 -300 {lab=vss}
N 1500 -360 1460 -360 {lab=out}
N 1540 -360 1580 -360 {lab=vss}
C {ipin.sym} 40 -860 0 0 {name=p1 lab=vin}
C {ipin.sym} 40 -830 0 0 {name=p2 lab=vramp}
C {ipin.sym} 40 -800 0 0 {name=p3 lab=az}
C {ipin.sym} 40 -770 0 0 {name=p4 lab=az_b}
C {opin.sym} 200 -860 0 0 {name=p5 lab=out}
C {opin.sym} 200 -830 0 0 {name=p6 lab=out_b}
C {ipin.sym} 40 -740 0 0 {name=p9 lab=vbias}
C {iopin.sym} 200 -800 0 0 {name=p7 lab=vdd}
C {iopin.sym} 200 -770 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -560 0 0 {name=C1 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -620 3 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 -500 1 0 {name=l2 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 220 -560 0 0 {name=C2 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -620 3 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -500 1 0 {name=l4 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 340 -560 0 0 {name=C3 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 340 -620 3 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 -500 1 0 {name=l6 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 460 -560 0 0 {name=C4 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -620 3 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 -500 1 0 {name=l8 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 100 -360 0 0 {name=C5 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -420 3 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 -300 1 0 {name=l10 sig_type=std_logic lab=vramp}
C {sg13g2_pr/cap_cmim.sym} 220 -360 0 0 {name=C6 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -420 3 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -300 1 0 {name=l12 sig_type=std_logic lab=vramp}
C {sg13g2_pr/cap_cmim.sym} 340 -360 0 0 {name=C7 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 340 -420 3 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 -300 1 0 {name=l14 sig_type=std_logic lab=vramp}
C {sg13g2_pr/cap_cmim.sym} 460 -360 0 0 {name=C8 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -420 3 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 -300 1 0 {name=l16 sig_type=std_logic lab=vramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -560 0 0 {name=M2
w=0.5u
l=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -620 3 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -500 1 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 -560 0 0 {name=l19 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 740 -560 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -360 0 0 {name=M1
w=2.0u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -420 3 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 -300 1 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -360 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -560 0 0 {name=M4
w=1.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -620 3 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 -500 1 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -560 0 0 {name=l27 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 940 -560 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -360 0 0 {name=M3
w=2.0u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -420 3 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 900 -300 1 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -360 0 0 {name=l31 sig_type=std_logic lab=az}
C {lab_pin.sym} 940 -360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -160 0 0 {name=M5
w=2.0u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -220 3 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 900 -100 1 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 -160 0 0 {name=l35 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 940 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -660 0 0 {name=M9
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -720 3 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -600 1 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 -660 0 0 {name=l39 sig_type=std_logic lab=az}
C {lab_pin.sym} 1180 -660 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 0 {name=M8
w=2.5u
l=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -560 3 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1140 -440 1 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 -500 0 0 {name=l43 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1180 -500 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 0 {name=M6
w=4.0u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -360 3 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 -240 1 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -300 0 0 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -300 0 0 {name=M7
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -360 3 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 -240 1 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -300 0 0 {name=l51 sig_type=std_logic lab=az}
C {lab_pin.sym} 1380 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 0 {name=M11
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -620 3 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -500 1 0 {name=l54 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1460 -560 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -560 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -360 0 0 {name=M10
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -420 3 0 {name=l57 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1540 -300 1 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -360 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -360 0 1 {name=l60 sig_type=std_logic lab=vss}
