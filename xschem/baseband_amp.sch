v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IB}
C {opin.sym} -400 -310 0 0 {name=p4 lab=BBP}
C {opin.sym} -400 -280 0 0 {name=p5 lab=BBN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=0.4u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MINP_D lab=BBN}
C {lab_pin.sym} -20 0 0 0 {name=l_MINP_G lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l_MINP_S lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l_MINP_B lab=VSS}
T {9 mS at 0.6 mA, gate load held to 0.27 dB of notch loss} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINN l=0.4u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MINN_D lab=BBP}
C {lab_pin.sym} 280 0 0 0 {name=l_MINN_G lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l_MINN_S lab=SN}
C {lab_pin.sym} 320 0 0 0 {name=l_MINN_B lab=VSS}
T {matches MINP} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTP l=1u w=216u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MTP_D lab=SP}
C {lab_pin.sym} 580 0 0 0 {name=l_MTP_G lab=IB}
C {lab_pin.sym} 620 30 0 0 {name=l_MTP_S lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MTP_B lab=VSS}
T {0.6 mA from the IB diode, enough current for the in-channel swing} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MTN l=1u w=216u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MTN_D lab=SN}
C {lab_pin.sym} 880 0 0 0 {name=l_MTN_G lab=IB}
C {lab_pin.sym} 920 30 0 0 {name=l_MTN_S lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l_MTN_B lab=VSS}
T {matches MTP} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RDEG w=1.11u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_RDEG_P lab=SP}
C {lab_pin.sym} 1200 30 0 0 {name=l_RDEG_M lab=SN}
T {185 ohm between the sources, no dc. 1.11u x 0.5u keeps the resistance of 1u x 0.45u at the 0.5u minimum length} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RLP w=1u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l_RLP_P lab=VDD}
C {lab_pin.sym} 1500 30 0 0 {name=l_RLP_M lab=BBP}
T {480 ohm, 6 dB with RDEG} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLN w=1u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l_RLN_P lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=l_RLN_M lab=BBN}
T {matches RLP} 40 250 0 0 0.2 0.2 {}
