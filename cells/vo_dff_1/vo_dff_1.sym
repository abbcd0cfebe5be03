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
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -20 15 -12 20 {}
L 4 -20 25 -12 20 {}
B 4 -20 -30 20 30 {}
B 5 -42.5 17.5 -37.5 22.5 {name=CLK dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=D dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Q dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {D} -17 -25 0 0 0.15 0.15 {}
T {Q} 17 -5 0 1 0.15 0.15 {}
T {@symname} -20 45 0 0 0.2 0.2 {}
T {@name} -20 -55 0 0 0.2 0.2 {}
