v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0
l=0.13u
w=1.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0
l=0.13u
w=1.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=A}
C {opin.sym} 160 -40 0 0 {name=p2 lab=Y}
C {iopin.sym} -160 40 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 80 0 1 {name=p4 lab=VSS}
