v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nand}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPS
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=nand}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPX
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=nand}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=nand}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNS
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=SLEEP}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNX
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=nand}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=SLEEP}
C {opin.sym} -200 0 0 0 {name=p3 lab=X}
C {iopin.sym} -200 40 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 80 0 1 {name=p5 lab=VSS}
