v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 -40 30 {}
L 4 -40 -30 10 0 {}
L 4 -40 30 10 0 {}
A 4 15 0 5 180 360 {}
L 4 20 0 30 0 {}
L 4 30 -10 30 10 {}
L 4 30 -10 50 0 {}
L 4 30 10 50 0 {}
L 4 50 -10 50 10 {}
L 4 50 -10 30 0 {}
L 4 50 10 30 0 {}
L 4 -60 0 -40 0 {}
L 4 50 0 60 0 {}
L 4 0 -60 0 -25 {}
L 4 0 25 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -12 0 0 0.15 0.15 {}
T {Y} 55 -12 0 1 0.15 0.15 {}
T {VDD} 4 -58 0 0 0.15 0.15 {}
T {VSS} 4 46 0 0 0.15 0.15 {}
T {@symname} -35 35 0 0 0.15 0.15 {}
T {@name} 35 -45 0 0 0.2 0.2 {}
