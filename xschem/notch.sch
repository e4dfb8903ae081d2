v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=TBP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=TBN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=EN_RX}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=EN_TEST}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=SETTLE}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=NG}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VCM}
C {opin.sym} -400 -130 0 0 {name=p10 lab=OUTP}
C {opin.sym} -400 -100 0 0 {name=p11 lab=OUTN}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MIRXN_D lab=EN_RX_B}
C {lab_pin.sym} -20 0 0 0 {name=l_MIRXN_G lab=EN_RX}
C {lab_pin.sym} 20 30 0 0 {name=l_MIRXN_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MIRXN_B lab=VSS}
T {minimum inverter} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MIRXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MIRXP_S lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l_MIRXP_G lab=EN_RX}
C {lab_pin.sym} 320 30 0 0 {name=l_MIRXP_D lab=EN_RX_B}
C {lab_pin.sym} 320 0 0 0 {name=l_MIRXP_B lab=VDD}
T {minimum inverter} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MITSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MITSN_D lab=EN_TEST_B}
C {lab_pin.sym} 580 0 0 0 {name=l_MITSN_G lab=EN_TEST}
C {lab_pin.sym} 620 30 0 0 {name=l_MITSN_S lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MITSN_B lab=VSS}
T {minimum inverter} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MITSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MITSP_S lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l_MITSP_G lab=EN_TEST}
C {lab_pin.sym} 920 30 0 0 {name=l_MITSP_D lab=EN_TEST_B}
C {lab_pin.sym} 920 0 0 0 {name=l_MITSP_B lab=VDD}
T {minimum inverter} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MISTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MISTN_D lab=SETTLE_B}
C {lab_pin.sym} 1180 0 0 0 {name=l_MISTN_G lab=SETTLE}
C {lab_pin.sym} 1220 30 0 0 {name=l_MISTN_S lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_MISTN_B lab=VSS}
T {minimum inverter} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MISTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l_MISTP_S lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l_MISTP_G lab=SETTLE}
C {lab_pin.sym} 1520 30 0 0 {name=l_MISTP_D lab=SETTLE_B}
C {lab_pin.sym} 1520 0 0 0 {name=l_MISTP_B lab=VDD}
T {minimum inverter} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRXNP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MRXNP_D lab=INP}
C {lab_pin.sym} -20 300 0 0 {name=l_MRXNP_G lab=EN_RX}
C {lab_pin.sym} 20 330 0 0 {name=l_MRXNP_S lab=LPP}
C {lab_pin.sym} 20 300 0 0 {name=l_MRXNP_B lab=VSS}
T {series gate from the mixer, NMOS half nearly off at the 0.83 V common mode} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MRXPP l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l_MRXPP_S lab=INP}
C {lab_pin.sym} 280 300 0 0 {name=l_MRXPP_G lab=EN_RX_B}
C {lab_pin.sym} 320 330 0 0 {name=l_MRXPP_D lab=LPP}
C {lab_pin.sym} 320 300 0 0 {name=l_MRXPP_B lab=VDD}
T {carries the signal, 46 ohm for low noise into the baseband gate} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MTSNP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_MTSNP_D lab=TBP}
C {lab_pin.sym} 580 300 0 0 {name=l_MTSNP_G lab=EN_TEST}
C {lab_pin.sym} 620 330 0 0 {name=l_MTSNP_S lab=LPP}
C {lab_pin.sym} 620 300 0 0 {name=l_MTSNP_B lab=VSS}
T {test gate, 140 ohm beside the 50 ohm tester source} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MTSPP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l_MTSPP_S lab=TBP}
C {lab_pin.sym} 880 300 0 0 {name=l_MTSPP_G lab=EN_TEST_B}
C {lab_pin.sym} 920 330 0 0 {name=l_MTSPP_D lab=LPP}
C {lab_pin.sym} 920 300 0 0 {name=l_MTSPP_B lab=VDD}
T {test gate, PMOS half} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CCP1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l_CCP1_P lab=OUTP}
C {lab_pin.sym} 1200 330 0 0 {name=l_CCP1_M lab=LPP}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=CCP2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l_CCP2_P lab=OUTP}
C {lab_pin.sym} 1260 330 0 0 {name=l_CCP2_M lab=LPP}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=CCP3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l_CCP3_P lab=OUTP}
C {lab_pin.sym} 1320 330 0 0 {name=l_CCP3_M lab=LPP}
C {sg13g2_pr/cap_cmim.sym} 1380 300 0 0 {name=CCP4 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l_CCP4_P lab=OUTP}
C {lab_pin.sym} 1380 330 0 0 {name=l_CCP4_M lab=LPP}
T {15 pF coupling cap in four units for the common-centroid layout, top plate on the baseband gate} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MTRP l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l_MTRP_S lab=VCM}
C {lab_pin.sym} 1480 300 0 0 {name=l_MTRP_G lab=NG}
C {lab_pin.sym} 1520 330 0 0 {name=l_MTRP_D lab=OUTP}
C {lab_pin.sym} 1520 300 0 0 {name=l_MTRP_B lab=VCM}
T {deep-triode notch resistor, about 2.2 Mohm} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MSTP_S lab=VCM}
C {lab_pin.sym} -20 600 0 0 {name=l_MSTP_G lab=SETTLE_B}
C {lab_pin.sym} 20 630 0 0 {name=l_MSTP_D lab=OUTP}
C {lab_pin.sym} 20 600 0 0 {name=l_MSTP_B lab=VCM}
T {settle switch, 1 kohm at Vsg 0.8 V, 1.3 kohm at slow_hot} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MRXNN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_MRXNN_D lab=INN}
C {lab_pin.sym} 280 600 0 0 {name=l_MRXNN_G lab=EN_RX}
C {lab_pin.sym} 320 630 0 0 {name=l_MRXNN_S lab=LPN}
C {lab_pin.sym} 320 600 0 0 {name=l_MRXNN_B lab=VSS}
T {series gate from the mixer, NMOS half nearly off at the 0.83 V common mode} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MRXPN l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MRXPN_S lab=INN}
C {lab_pin.sym} 580 600 0 0 {name=l_MRXPN_G lab=EN_RX_B}
C {lab_pin.sym} 620 630 0 0 {name=l_MRXPN_D lab=LPN}
C {lab_pin.sym} 620 600 0 0 {name=l_MRXPN_B lab=VDD}
T {carries the signal, 46 ohm for low noise into the baseband gate} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MTSNN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l_MTSNN_D lab=TBN}
C {lab_pin.sym} 880 600 0 0 {name=l_MTSNN_G lab=EN_TEST}
C {lab_pin.sym} 920 630 0 0 {name=l_MTSNN_S lab=LPN}
C {lab_pin.sym} 920 600 0 0 {name=l_MTSNN_B lab=VSS}
T {test gate, 140 ohm beside the 50 ohm tester source} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MTSPN l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MTSPN_S lab=TBN}
C {lab_pin.sym} 1180 600 0 0 {name=l_MTSPN_G lab=EN_TEST_B}
C {lab_pin.sym} 1220 630 0 0 {name=l_MTSPN_D lab=LPN}
C {lab_pin.sym} 1220 600 0 0 {name=l_MTSPN_B lab=VDD}
T {test gate, PMOS half} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CCN1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l_CCN1_P lab=OUTN}
C {lab_pin.sym} 1500 630 0 0 {name=l_CCN1_M lab=LPN}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CCN2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l_CCN2_P lab=OUTN}
C {lab_pin.sym} 1560 630 0 0 {name=l_CCN2_M lab=LPN}
C {sg13g2_pr/cap_cmim.sym} 1620 600 0 0 {name=CCN3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_CCN3_P lab=OUTN}
C {lab_pin.sym} 1620 630 0 0 {name=l_CCN3_M lab=LPN}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CCN4 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l_CCN4_P lab=OUTN}
C {lab_pin.sym} 1680 630 0 0 {name=l_CCN4_M lab=LPN}
T {matches CCP} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MTRN l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MTRN_S lab=VCM}
C {lab_pin.sym} -20 900 0 0 {name=l_MTRN_G lab=NG}
C {lab_pin.sym} 20 930 0 0 {name=l_MTRN_D lab=OUTN}
C {lab_pin.sym} 20 900 0 0 {name=l_MTRN_B lab=VCM}
T {matches MTRP} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MSTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l_MSTN_S lab=VCM}
C {lab_pin.sym} 280 900 0 0 {name=l_MSTN_G lab=SETTLE_B}
C {lab_pin.sym} 320 930 0 0 {name=l_MSTN_D lab=OUTN}
C {lab_pin.sym} 320 900 0 0 {name=l_MSTN_B lab=VCM}
T {settle switch, 1 kohm at Vsg 0.8 V, 1.3 kohm at slow_hot} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MREP1 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l_MREP1_S lab=VCM}
C {lab_pin.sym} 580 900 0 0 {name=l_MREP1_G lab=NG}
C {lab_pin.sym} 620 930 0 0 {name=l_MREP1_D lab=NG}
C {lab_pin.sym} 620 900 0 0 {name=l_MREP1_B lab=VCM}
T {replica, six triode-sized units at 0.26 uA} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MREP2 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l_MREP2_S lab=VCM}
C {lab_pin.sym} 880 900 0 0 {name=l_MREP2_G lab=NG}
C {lab_pin.sym} 920 930 0 0 {name=l_MREP2_D lab=NG}
C {lab_pin.sym} 920 900 0 0 {name=l_MREP2_B lab=VCM}
T {replica unit, as MTRP} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MREP3 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l_MREP3_S lab=VCM}
C {lab_pin.sym} 1180 900 0 0 {name=l_MREP3_G lab=NG}
C {lab_pin.sym} 1220 930 0 0 {name=l_MREP3_D lab=NG}
C {lab_pin.sym} 1220 900 0 0 {name=l_MREP3_B lab=VCM}
T {replica unit, as MTRP} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MREP4 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l_MREP4_S lab=VCM}
C {lab_pin.sym} 1480 900 0 0 {name=l_MREP4_G lab=NG}
C {lab_pin.sym} 1520 930 0 0 {name=l_MREP4_D lab=NG}
C {lab_pin.sym} 1520 900 0 0 {name=l_MREP4_B lab=VCM}
T {replica unit, as MTRP} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MREP5 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_MREP5_S lab=VCM}
C {lab_pin.sym} -20 1200 0 0 {name=l_MREP5_G lab=NG}
C {lab_pin.sym} 20 1230 0 0 {name=l_MREP5_D lab=NG}
C {lab_pin.sym} 20 1200 0 0 {name=l_MREP5_B lab=VCM}
T {replica unit, as MTRP} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MREP6 l=21.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l_MREP6_S lab=VCM}
C {lab_pin.sym} 280 1200 0 0 {name=l_MREP6_G lab=NG}
C {lab_pin.sym} 320 1230 0 0 {name=l_MREP6_D lab=NG}
C {lab_pin.sym} 320 1200 0 0 {name=l_MREP6_B lab=VCM}
T {replica unit, as MTRP} 340 1150 0 0 0.2 0.2 {}
