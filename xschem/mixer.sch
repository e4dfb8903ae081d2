v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=LOP}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=LON}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=GP}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MREF_D lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l_MREF_G lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l_MREF_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MREF_B lab=VSS}
T {IB diode at 2.5 uA/um, vdsat near 0.14 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MTAILP l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MTAILP_D lab=TAILP}
C {lab_pin.sym} 280 0 0 0 {name=l_MTAILP_G lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l_MTAILP_S lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l_MTAILP_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MTAILN l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l_MTAILN_D lab=TAILN}
C {lab_pin.sym} 280 -300 0 0 {name=l_MTAILN_G lab=IB}
C {lab_pin.sym} 320 -270 0 0 {name=l_MTAILN_S lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l_MTAILN_B lab=VSS}
T {matches MTAILP} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RSD w=8u l=0.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l_RSD_P lab=TAILP}
C {lab_pin.sym} 600 -270 0 0 {name=l_RSD_M lab=TAILN}
T {35 ohm between the split tails, 3 dB more Gm linearity for 0.3 dB of noise} 640 -350 0 0 0.2 0.2 {}
T {40 times IB for each side, 0.8 mA at a 0.2 V drain} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MGP l=0.13u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MGP_D lab=DP}
C {lab_pin.sym} 580 0 0 0 {name=l_MGP_G lab=GP}
C {lab_pin.sym} 620 30 0 0 {name=l_MGP_S lab=TAILP}
C {lab_pin.sym} 620 0 0 0 {name=l_MGP_B lab=VSS}
T {8u fingers, 15 mS at 0.79 mA, flicker times Cgg is fixed so wide and quiet} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MGN l=0.13u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MGN_D lab=DN}
C {lab_pin.sym} 880 0 0 0 {name=l_MGN_G lab=GN}
C {lab_pin.sym} 920 30 0 0 {name=l_MGN_S lab=TAILN}
C {lab_pin.sym} 920 0 0 0 {name=l_MGN_B lab=VSS}
T {matches MGP, gate at ac ground} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MQ1 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MQ1_D lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l_MQ1_G lab=LOP}
C {lab_pin.sym} 1220 30 0 0 {name=l_MQ1_S lab=DP}
C {lab_pin.sym} 1220 0 0 0 {name=l_MQ1_B lab=VSS}
T {40u per gate, the Gm and tail keep 50 mV at slow_cold} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MQ2 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l_MQ2_D lab=OUTP}
C {lab_pin.sym} 1480 0 0 0 {name=l_MQ2_G lab=LON}
C {lab_pin.sym} 1520 30 0 0 {name=l_MQ2_S lab=DP}
C {lab_pin.sym} 1520 0 0 0 {name=l_MQ2_B lab=VSS}
T {matches MQ1} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MQ3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MQ3_D lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l_MQ3_G lab=LOP}
C {lab_pin.sym} 20 330 0 0 {name=l_MQ3_S lab=DN}
C {lab_pin.sym} 20 300 0 0 {name=l_MQ3_B lab=VSS}
T {matches MQ1} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MQ4 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l_MQ4_D lab=OUTN}
C {lab_pin.sym} 280 300 0 0 {name=l_MQ4_G lab=LON}
C {lab_pin.sym} 320 330 0 0 {name=l_MQ4_S lab=DN}
C {lab_pin.sym} 320 300 0 0 {name=l_MQ4_B lab=VSS}
T {matches MQ1} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RLP w=4u l=7.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l_RLP_P lab=VDD}
C {lab_pin.sym} 600 330 0 0 {name=l_RLP_M lab=OUTP}
T {480 ohm, 0.36 V drop at 0.75 mA} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RLN w=4u l=7.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l_RLN_P lab=VDD}
C {lab_pin.sym} 900 330 0 0 {name=l_RLN_M lab=OUTN}
T {matches RLP} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CL1 model=cap_cmim w=61.4u l=61.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l_CL1_P lab=OUTP}
C {lab_pin.sym} 1200 330 0 0 {name=l_CL1_M lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=CL2 model=cap_cmim w=61.4u l=61.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l_CL2_P lab=OUTP}
C {lab_pin.sym} 1260 330 0 0 {name=l_CL2_M lab=OUTN}
T {11.3 pF across the loads in two units under the 5625 um2 MIM limit, first pole near 15 MHz} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C2 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l_C2_P lab=GP}
C {lab_pin.sym} 1500 330 0 0 {name=l_C2_M lab=RFIN}
T {3 pF, nine tenths of the LNA output reaches the Gm gate} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RBP w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l_RBP_P lab=VBIAS}
C {lab_pin.sym} 0 630 0 0 {name=l_RBP_M lab=GP}
T {610 ohm, 87 MHz high-pass with C2, part of the LNA load at RF} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RBN w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l_RBN_P lab=VBIAS}
C {lab_pin.sym} 300 630 0 0 {name=l_RBN_M lab=GN}
T {matches RBP} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CBYP model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l_CBYP_P lab=GN}
C {lab_pin.sym} 600 630 0 0 {name=l_CBYP_M lab=VSS}
T {3 pF, 22 ohm at 2.44 GHz} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CVB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l_CVB_P lab=VBIAS}
C {lab_pin.sym} 900 630 0 0 {name=l_CVB_M lab=VSS}
T {2 pF bias bypass} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MNB_D lab=PB}
C {lab_pin.sym} 1180 600 0 0 {name=l_MNB_G lab=IB}
C {lab_pin.sym} 1220 630 0 0 {name=l_MNB_S lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l_MNB_B lab=VSS}
T {20 uA into the PMOS mirror} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l_MPB_G lab=PB}
C {lab_pin.sym} 1520 630 0 0 {name=l_MPB_D lab=PB}
C {lab_pin.sym} 1520 600 0 0 {name=l_MPB_B lab=VDD}
T {PMOS mirror diode at 20 uA} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPR l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MPR_S lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l_MPR_G lab=PB}
C {lab_pin.sym} 20 930 0 0 {name=l_MPR_D lab=VBIAS}
C {lab_pin.sym} 20 900 0 0 {name=l_MPR_B lab=VDD}
T {about 70 uA into the replica} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MREP l=0.13u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l_MREP_D lab=VBIAS}
C {lab_pin.sym} 280 900 0 0 {name=l_MREP_G lab=VBIAS}
C {lab_pin.sym} 320 930 0 0 {name=l_MREP_S lab=REPS}
C {lab_pin.sym} 320 900 0 0 {name=l_MREP_B lab=VSS}
T {three Gm fingers at the Gm finger current} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RREP w=1u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l_RREP_P lab=REPS}
C {lab_pin.sym} 600 930 0 0 {name=l_RREP_M lab=VSS}
T {3.2 kohm sets the tail drain, Gm and tail keep 65 mV at slow_cold} 640 850 0 0 0.2 0.2 {}
