v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -360 0 0 {name=p2 lab=IB_LNA}
C {opin.sym} -400 -320 0 0 {name=p3 lab=IB_CHI}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IB_CHQ}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {IREF diode, Vgs 0.46 V, short width keeps DIBL error near 5%} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
T {copies IREF into the PMOS diode} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP0 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {Vdsat 0.16 V, keeps 0.3 V compliance at 1.08 V} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP1 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=IB_LNA}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
T {20 uA to the LNA} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP2 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 920 -70 0 0 {name=l19 lab=IB_CHI}
C {lab_pin.sym} 920 -100 0 0 {name=l20 lab=VDD}
T {20 uA to channel I} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP3 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 1220 -70 0 0 {name=l23 lab=IB_CHQ}
C {lab_pin.sym} 1220 -100 0 0 {name=l24 lab=VDD}
T {20 uA to channel Q} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP4 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1520 -70 0 0 {name=l27 lab=REF}
C {lab_pin.sym} 1520 -100 0 0 {name=l28 lab=VDD}
T {20 uA into RREF} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=RREF w=0.5e-6 l=14.68e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=REF}
C {lab_pin.sym} 1520 230 0 0 {name=l30 lab=VSS}
T {15.6 kohm, REF 0.31 V above ground} 1550 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 1700 230 0 0 {name=l32 lab=VSS}
T {1 pF holds the MF1 gate still, 60 deg margin with the switches open} 1730 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MF1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=REF}
C {lab_pin.sym} 1820 230 0 0 {name=l35 lab=FB}
C {lab_pin.sym} 1820 200 0 0 {name=l36 lab=VCM}
T {VCM = REF + Vsg at 80 uA, tracks |Vtp| as the notch replica does} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l37 lab=FB}
C {lab_pin.sym} 1780 500 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 1820 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l40 lab=VSS}
T {80 uA sink biases the follower, four MN0 units} 1840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RFB w=0.5e-6 l=48.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l41 lab=FB}
C {lab_pin.sym} 2000 530 0 0 {name=l42 lab=VSS}
T {25 kohm, follower loop gain 11} 2030 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MF2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l44 lab=FB}
C {lab_pin.sym} 2120 -70 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 2120 -100 0 0 {name=l46 lab=VDD}
T {sources the settle-switch charge, 0.36 mA with FB low at slow_hot} 2140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=CDEC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 2400 230 0 0 {name=l48 lab=VSS}
T {7.3 pF on VCM, dominant pole of the follower loop} 2430 150 0 0 0.2 0.2 {}
