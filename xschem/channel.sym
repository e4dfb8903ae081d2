v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=RFIN dir=in}
L 4 -100 -70 -80 -70 {}
T {RFIN} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=LOP dir=in}
L 4 -100 -50 -80 -50 {}
T {LOP} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=LON dir=in}
L 4 -100 -30 -80 -30 {}
T {LON} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TBP dir=in}
L 4 -100 -10 -80 -10 {}
T {TBP} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TBN dir=in}
L 4 -100 10 -80 10 {}
T {TBN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN_RX dir=in}
L 4 -100 30 -80 30 {}
T {EN_RX} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=EN_TEST dir=in}
L 4 -100 50 -80 50 {}
T {EN_TEST} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SETTLE dir=in}
L 4 -100 70 -80 70 {}
T {SETTLE} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=NG dir=inout}
L 4 80 -70 100 -70 {}
T {NG} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IB dir=inout}
L 4 80 -50 100 -50 {}
T {IB} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=BBP dir=out}
L 4 80 -30 100 -30 {}
T {BBP} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=BBN dir=out}
L 4 80 -10 100 -10 {}
T {BBN} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VCM dir=inout}
L 4 80 10 100 10 {}
T {VCM} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
L 4 80 30 100 30 {}
T {VDD} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 80 50 100 50 {}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 95 0 0 0.2 0.2 {}
