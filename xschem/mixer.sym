v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RFIN dir=in}
L 4 -100 -40 -80 -40 {}
T {RFIN} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOP dir=in}
L 4 -100 -20 -80 -20 {}
T {LOP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LON dir=in}
L 4 -100 0 -80 0 {}
T {LON} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB dir=inout}
L 4 80 -40 100 -40 {}
T {IB} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
L 4 80 -20 100 -20 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=out}
L 4 80 0 100 0 {}
T {OUTN} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GP dir=inout}
L 4 -100 20 -80 20 {}
T {GP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GN dir=inout}
L 4 -100 40 -80 40 {}
T {GN} -75 34 0 0 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
