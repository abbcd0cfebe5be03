v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=clkn}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clkn}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MP1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 140 -100 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 180 -70 0 1 {name=l11 lab=clkp}
C {lab_pin.sym} 180 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 70 0 1 {name=l13 lab=clkp}
C {lab_pin.sym} 140 100 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 180 130 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 180 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MP2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 300 -100 0 0 {name=l18 lab=D}
C {lab_pin.sym} 340 -70 0 1 {name=l19 lab=db}
C {lab_pin.sym} 340 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 70 0 1 {name=l21 lab=db}
C {lab_pin.sym} 300 100 0 0 {name=l22 lab=D}
C {lab_pin.sym} 340 130 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 340 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MP3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -130 0 1 {name=l25 lab=db}
C {lab_pin.sym} 460 -100 0 0 {name=l26 lab=clkp}
C {lab_pin.sym} 500 -70 0 1 {name=l27 lab=m}
C {lab_pin.sym} 500 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 70 0 1 {name=l29 lab=m}
C {lab_pin.sym} 460 100 0 0 {name=l30 lab=clkn}
C {lab_pin.sym} 500 130 0 1 {name=l31 lab=db}
C {lab_pin.sym} 500 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MP4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -130 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 620 -100 0 0 {name=l34 lab=clkn}
C {lab_pin.sym} 660 -70 0 1 {name=l35 lab=m}
C {lab_pin.sym} 660 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MN4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 70 0 1 {name=l37 lab=m}
C {lab_pin.sym} 620 100 0 0 {name=l38 lab=clkp}
C {lab_pin.sym} 660 130 0 1 {name=l39 lab=y1}
C {lab_pin.sym} 660 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 780 100 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 820 130 0 1 {name=l47 lab=VGND}
C {lab_pin.sym} 820 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MP6
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 940 -100 0 0 {name=l50 lab=m}
C {lab_pin.sym} 980 -70 0 1 {name=l51 lab=mb}
C {lab_pin.sym} 980 -100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MN6
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l53 lab=mb}
C {lab_pin.sym} 940 100 0 0 {name=l54 lab=m}
C {lab_pin.sym} 980 130 0 1 {name=l55 lab=VGND}
C {lab_pin.sym} 980 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=MP7
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -130 0 1 {name=l57 lab=mb}
C {lab_pin.sym} 1100 -100 0 0 {name=l58 lab=clkn}
C {lab_pin.sym} 1140 -70 0 1 {name=l59 lab=s}
C {lab_pin.sym} 1140 -100 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=MN7
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 70 0 1 {name=l61 lab=s}
C {lab_pin.sym} 1100 100 0 0 {name=l62 lab=clkp}
C {lab_pin.sym} 1140 130 0 1 {name=l63 lab=mb}
C {lab_pin.sym} 1140 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=MP8
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -130 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 1260 -100 0 0 {name=l66 lab=clkp}
C {lab_pin.sym} 1300 -70 0 1 {name=l67 lab=s}
C {lab_pin.sym} 1300 -100 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MN8
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 70 0 1 {name=l69 lab=s}
C {lab_pin.sym} 1260 100 0 0 {name=l70 lab=clkn}
C {lab_pin.sym} 1300 130 0 1 {name=l71 lab=y2}
C {lab_pin.sym} 1300 100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -100 0 0 {name=MP9
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -130 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -100 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 1460 -70 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 1460 -100 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 100 0 0 {name=MN9
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 70 0 1 {name=l77 lab=y2}
C {lab_pin.sym} 1420 100 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 1460 130 0 1 {name=l79 lab=VGND}
C {lab_pin.sym} 1460 100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP10
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l82 lab=s}
C {lab_pin.sym} 1620 -70 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 1620 -100 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN10
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 1 {name=l85 lab=sb}
C {lab_pin.sym} 1580 100 0 0 {name=l86 lab=s}
C {lab_pin.sym} 1620 130 0 1 {name=l87 lab=VGND}
C {lab_pin.sym} 1620 100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -100 0 0 {name=MP11
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -130 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1740 -100 0 0 {name=l90 lab=sb}
C {lab_pin.sym} 1780 -70 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 1780 -100 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=MN11
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 70 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1740 100 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 1780 130 0 1 {name=l95 lab=VGND}
C {lab_pin.sym} 1780 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 100 0 0 {name=MF
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 70 0 1 {name=l97 lab=VGND}
C {lab_pin.sym} 1900 100 0 0 {name=l98 lab=SLEEP}
C {lab_pin.sym} 1940 130 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1940 100 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -100 0 0 {name=MPK
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -130 0 1 {name=l101 lab=VGND}
C {lab_pin.sym} 1900 -100 0 0 {name=l102 lab=PARK}
C {lab_pin.sym} 1940 -70 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1940 -100 0 1 {name=l104 lab=VDD}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=D}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=SLEEP}
C {ipin.sym} -200 0 0 0 {name=p4 lab=PARK}
C {opin.sym} -200 40 0 0 {name=p5 lab=Q}
C {iopin.sym} -200 80 0 1 {name=p6 lab=VGND}
C {iopin.sym} -200 120 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p8 lab=VSS}
