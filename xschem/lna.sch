v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input device, gm 36 mS at 2.5 mA, its own Cgs sets the match} 40 170 0 0 0.25 0.25 {}
T {cascode, wide so its noise share stays small} 40 -60 0 0 0.25 0.25 {}
T {replica diode, one finger of the input device, 110 to 1 at 20 uA} -420 230 0 0 0.25 0.25 {}
T {51 kohm gate bias feed} -260 100 0 0 0.25 0.25 {}
T {175 ohm across Ld, with both RBP in parallel sets 16.5 dB from the pin} 240 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Minput l=0.13u w=385u ng=110 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p1 lab=cascode_source}
C {lab_pin.sym} -20 200 0 0 {name=p2 lab=GATE}
C {lab_pin.sym} 20 230 0 0 {name=p3 lab=SRC}
C {lab_pin.sym} 20 200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=Mcascode l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=p5 lab=OUT}
C {lab_pin.sym} -20 -30 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p7 lab=cascode_source}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 260 0 0 {name=Mreplica l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 0 {name=p9 lab=IB}
C {lab_pin.sym} -420 260 0 0 {name=p10 lab=IB}
C {lab_pin.sym} -380 290 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -380 260 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=Rbias w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 110 0 0 {name=p13 lab=IB}
C {lab_pin.sym} -200 170 0 0 {name=p14 lab=GATE}
C {sg13g2_pr/rppd.sym} 200 -130 0 0 {name=Rload w=10e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -160 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 200 -100 0 0 {name=p16 lab=OUT}
C {ipin.sym} -400 -200 0 0 {name=p20 lab=GATE}
C {iopin.sym} -400 -160 0 0 {name=p21 lab=SRC}
C {opin.sym} -300 -200 0 0 {name=p22 lab=OUT}
C {ipin.sym} -400 -120 0 0 {name=p23 lab=IB}
C {iopin.sym} -400 -80 0 0 {name=p24 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p25 lab=VSS}
