v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch, 3.1 ohm on at Vgs 1.2 V} 40 -60 0 0 0.25 0.25 {}
T {20 kohm, the gate follows the channel at RF} -220 60 0 0 0.25 0.25 {}
T {20 kohm, holds the inner node at 0 V} 230 70 0 0 0.25 0.25 {}
T {7.4 pF dc block, -j9 ohm at 2.44 GHz, folded into Lg} 380 -60 0 0 0.25 0.25 {}
T {shunt switch, 13 ohm on, off in receive mode} 40 240 0 0 0.25 0.25 {}
T {20 kohm gate resistor} -220 330 0 0 0.25 0.25 {}
T {40 ohm, makes 50 ohm with the shunt switch} 40 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mseries l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=RF_IN}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=series_gate}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=inner}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 30 0 0 {name=Rseries_gate w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 0 0 0 {name=p5 lab=EN_RX}
C {lab_pin.sym} -200 60 0 0 {name=p6 lab=series_gate}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=Rbleed w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 30 0 0 {name=p7 lab=inner}
C {lab_pin.sym} 200 90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cdc model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=p9 lab=inner}
C {lab_pin.sym} 360 30 0 0 {name=p10 lab=RFSW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mshunt l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=p11 lab=RF_IN}
C {lab_pin.sym} -20 280 0 0 {name=p12 lab=shunt_gate}
C {lab_pin.sym} 20 310 0 0 {name=p13 lab=termination}
C {lab_pin.sym} 20 280 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 310 0 0 {name=Rshunt_gate w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 280 0 0 {name=p15 lab=EN_TEST}
C {lab_pin.sym} -200 340 0 0 {name=p16 lab=shunt_gate}
C {sg13g2_pr/rppd.sym} 20 390 0 0 {name=Rtermination w=20e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 360 0 0 {name=p17 lab=termination}
C {lab_pin.sym} 20 420 0 0 {name=p18 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p20 lab=RF_IN}
C {opin.sym} -300 -200 0 0 {name=p21 lab=RFSW}
C {ipin.sym} -400 -160 0 0 {name=p22 lab=EN_RX}
C {ipin.sym} -400 -120 0 0 {name=p23 lab=EN_TEST}
C {iopin.sym} -400 -80 0 0 {name=p24 lab=VSS}
