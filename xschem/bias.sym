v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IREF dir=in}
T {IREF} -75 -66 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IB_LNA dir=out}
T {IB_LNA} 75 -66 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IB_CHI dir=out}
T {IB_CHI} 75 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=IB_CHQ dir=out}
T {IB_CHQ} 75 14 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VCM dir=out}
T {VCM} 75 54 0 1 0.15 0.15 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
T {VDD} -36 -96 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
T {VSS} -36 86 0 0 0.15 0.15 {}
T {@symname} -70 -8 0 0 0.2 0.2 {}
T {@name} -80 105 0 0 0.2 0.2 {}
