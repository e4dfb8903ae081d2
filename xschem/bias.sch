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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {IREF diode, Vov near 0.1 V so the follower sink keeps its margin hot} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=PR}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
T {copies IREF into the PMOS diode} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP5 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=PR}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=PR}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {IREF diode on the supply side} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=PR}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
T {20 uA into RREF} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RREF w=0.5e-6 l=14.68e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=REF}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=VSS}
T {15.6 kohm, REF 0.31 V above ground} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=REF}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=VSS}
T {1 pF holds the MF1 gate still} 830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MF1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=FB}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VCM}
T {VCM = REF + Vsg, tracks |Vtp| as the notch replica does} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MN2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l25 lab=FB}
C {lab_pin.sym} 980 500 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 1020 530 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l28 lab=VSS}
T {80 uA sink, four MN0 units} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RFB w=0.5e-6 l=48.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l29 lab=FB}
C {lab_pin.sym} 1200 530 0 0 {name=l30 lab=VSS}
T {25 kohm, follower loop gain near 10} 1230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MF2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l32 lab=FB}
C {lab_pin.sym} 1320 -70 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 1320 -100 0 0 {name=l34 lab=VDD}
T {narrow so FB sits low at 1.32 V and MF1 stays saturated} 1340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CDEC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 1300 230 0 0 {name=l36 lab=VSS}
T {7.3 pF on VCM, dominant pole of the follower loop} 1330 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=NB}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=VSS}
T {core diode, at the Gm pair gm/Id} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MB2_1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l41 lab=NX}
C {lab_pin.sym} 280 800 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 320 830 0 0 {name=l43 lab=SB}
C {lab_pin.sym} 320 800 0 0 {name=l44 lab=VSS}
T {K = 4, one unit of four} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MB2_2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l45 lab=NX}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 620 830 0 0 {name=l47 lab=SB}
C {lab_pin.sym} 620 800 0 0 {name=l48 lab=VSS}
T {as MB2_1} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MB2_3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l49 lab=NX}
C {lab_pin.sym} 880 800 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 920 830 0 0 {name=l51 lab=SB}
C {lab_pin.sym} 920 800 0 0 {name=l52 lab=VSS}
T {as MB2_1} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MB2_4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l53 lab=NX}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1220 830 0 0 {name=l55 lab=SB}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=VSS}
T {as MB2_1} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RB w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 1500 830 0 0 {name=l58 lab=VSS}
T {3.9 kohm sets gm of MB1 to about 1/RB} 1530 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP0 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l60 lab=NX}
C {lab_pin.sym} 20 1130 0 0 {name=l61 lab=NX}
C {lab_pin.sym} 20 1100 0 0 {name=l62 lab=VDD}
T {core PMOS diode} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MP6 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l64 lab=NX}
C {lab_pin.sym} 320 1130 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 320 1100 0 0 {name=l66 lab=VDD}
T {equal currents in both core branches} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 620 1130 0 0 {name=l69 lab=ST}
C {lab_pin.sym} 620 1100 0 0 {name=l70 lab=VDD}
T {weak pull-up, 1.7 uA} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l71 lab=ST}
C {lab_pin.sym} 880 1100 0 0 {name=l72 lab=NB}
C {lab_pin.sym} 920 1130 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l74 lab=VSS}
T {holds ST low once the core conducts} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l75 lab=NX}
C {lab_pin.sym} 1180 1100 0 0 {name=l76 lab=ST}
C {lab_pin.sym} 1220 1130 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l78 lab=VSS}
T {start-up kick into the core diode} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP1 l=2u w=28.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l80 lab=NX}
C {lab_pin.sym} 20 1430 0 0 {name=l81 lab=IB_LNA}
C {lab_pin.sym} 20 1400 0 0 {name=l82 lab=VDD}
T {12 uA of the core to the LNA} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MP7 l=2u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l84 lab=PR}
C {lab_pin.sym} 920 1430 0 0 {name=l85 lab=IB_LNA}
C {lab_pin.sym} 920 1400 0 0 {name=l86 lab=VDD}
T {8 uA of IREF to the LNA} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MP2 l=2u w=28.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=l88 lab=NX}
C {lab_pin.sym} 320 1430 0 0 {name=l89 lab=IB_CHI}
C {lab_pin.sym} 320 1400 0 0 {name=l90 lab=VDD}
T {12 uA of the core to the channel I} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MP8 l=2u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l92 lab=PR}
C {lab_pin.sym} 1220 1430 0 0 {name=l93 lab=IB_CHI}
C {lab_pin.sym} 1220 1400 0 0 {name=l94 lab=VDD}
T {8 uA of IREF to the channel I} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MP3 l=2u w=28.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l96 lab=NX}
C {lab_pin.sym} 620 1430 0 0 {name=l97 lab=IB_CHQ}
C {lab_pin.sym} 620 1400 0 0 {name=l98 lab=VDD}
T {12 uA of the core to the channel Q} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MP9 l=2u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1480 1400 0 0 {name=l100 lab=PR}
C {lab_pin.sym} 1520 1430 0 0 {name=l101 lab=IB_CHQ}
C {lab_pin.sym} 1520 1400 0 0 {name=l102 lab=VDD}
T {8 uA of IREF to the channel Q} 1540 1350 0 0 0.2 0.2 {}
