v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=LO}
C {opin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=LO}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=IN}
T {0.6 pF, 81% of the pin swing reaches IN} -170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l3 lab=IN}
C {lab_pin.sym} -100 -170 0 0 {name=l4 lab=X1}
T {52 kohm, loop crossover 72 MHz, start-up 9 ns} -70 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.35u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
T {3 times M1 width, trip point 0.55 V} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.35u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=X1}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
T {L 0.35u, Vtn+|Vtp| 0.83 V at slow_cold, 0.21 mA idle} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M4 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=VDD}
T {p/n 1.75 centres the duty cycle at every LO level} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 320 90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l20 lab=VSS}
T {fanout 3.3 into the output stage} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M6 l=0.13u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 620 -60 0 0 {name=l24 lab=VDD}
T {fast rise into the quad gates and 53 fF of extracted line} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 580 60 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 620 90 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=VSS}
T {two 40u quad gates and 53 fF} 640 10 0 0 0.2 0.2 {}
T {slow fall at 2/9 of the pull-up, so each quad crossing stays near 0.8 V and the Gm pair saturated at 1.08 V, while the output still falls below 10% of VDD at 2.48 GHz}  640 130 0 0 0.2 0.2 {}
