v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=LO dir=in}
T {LO} -75 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 75 -6 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
T {VDD} -36 -36 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=VSS dir=inout}
T {VSS} -36 26 0 0 0.15 0.15 {}
T {@symname} -70 -8 0 0 0.2 0.2 {}
T {@name} -80 45 0 0 0.2 0.2 {}
