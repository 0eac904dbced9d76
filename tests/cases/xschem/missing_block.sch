v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* missing_block.sch                schematic naming a symbol that is absent
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {absent_block.sym} 0 0 0 0 {name=x1}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=a}
