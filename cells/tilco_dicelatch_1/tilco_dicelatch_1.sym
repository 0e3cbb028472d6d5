v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 90 40 90 {}
L 4 -40 -10 -40 90 {}
L 4 40 -10 40 90 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
L 4 -60 0 -40 0 {}
T {D} -35 -4 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=GATE dir=in}
L 4 -60 20 -40 20 {}
T {GATE} -35 16 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
L 4 60 0 40 0 {}
T {Q} 35 -4 0 1 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VDD dir=inout}
L 4 -60 40 -40 40 {}
T {VDD} -35 36 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
L 4 -60 60 -40 60 {}
T {VSS} -35 56 0 0 0.2 0.2 {}
T {@symname} 0 95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
