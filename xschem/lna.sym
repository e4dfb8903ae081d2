v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GATE dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=SRC dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=IB dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
T {GATE} -55 -26 0 0 0.15 0.15 {}
T {SRC} -28 25 0 0 0.15 0.15 {}
T {OUT} 35 -6 0 0 0.15 0.15 {}
T {IB} -55 14 0 0 0.15 0.15 {}
T {VDD} -8 -36 0 0 0.15 0.15 {}
T {VSS} 12 25 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
