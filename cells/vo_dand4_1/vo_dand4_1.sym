v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -20 -40 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 40 -20 40 {}
L 4 20 0 40 0 {}
L 4 20 40 40 40 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
L 4 -20 35 -12 40 {}
L 4 -20 45 -12 40 {}
B 4 -20 -50 20 50 {}
B 5 -42.5 37.5 -37.5 42.5 {name=CLK dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=A dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=B dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=C dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=D dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 37.5 37.5 42.5 42.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -17 -45 0 0 0.15 0.15 {}
T {B} -17 -25 0 0 0.15 0.15 {}
T {C} -17 -5 0 0 0.15 0.15 {}
T {D} -17 15 0 0 0.15 0.15 {}
T {Y} 17 -5 0 1 0.15 0.15 {}
T {VGND} 17 35 0 1 0.15 0.15 {}
T {@symname} -20 65 0 0 0.2 0.2 {}
T {@name} -20 -75 0 0 0.2 0.2 {}
