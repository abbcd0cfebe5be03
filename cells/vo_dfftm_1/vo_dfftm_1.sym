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
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 40 -20 40 {}
L 4 20 0 40 0 {}
L 4 20 40 40 40 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
L 4 -20 -5 -12 0 {}
L 4 -20 5 -12 0 {}
B 4 -20 -50 20 50 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CLK dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=D dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=SLEEP dir=in}
B 5 -42.5 37.5 -37.5 42.5 {name=PARK dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Q dir=out}
B 5 37.5 37.5 42.5 42.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} -17 -25 0 0 0.15 0.15 {}
T {SLEEP} -17 15 0 0 0.15 0.15 {}
T {PARK} -17 35 0 0 0.15 0.15 {}
T {Q} 17 -5 0 1 0.15 0.15 {}
T {VGND} 17 35 0 1 0.15 0.15 {}
T {@symname} -20 65 0 0 0.2 0.2 {}
T {@name} -20 -75 0 0 0.2 0.2 {}
