v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MK
l=0.50u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNC
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=C}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MND
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=D}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=n4}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNF
l=0.13u
w=1.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=n4}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VGND}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPO
l=0.13u
w=1.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=X}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 220 400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNO
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=X}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=A}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=B}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=C}
C {ipin.sym} -200 0 0 0 {name=p5 lab=D}
C {opin.sym} -200 40 0 0 {name=p6 lab=Y}
C {iopin.sym} -200 80 0 1 {name=p7 lab=VGND}
C {iopin.sym} -200 120 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p9 lab=VSS}
