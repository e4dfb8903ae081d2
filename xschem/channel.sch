v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=LOP}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=LON}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=TBP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=TBN}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=EN_RX}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=EN_TEST}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=SETTLE}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=NG}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=IB}
C {opin.sym} -400 -100 0 0 {name=p11 lab=BBP}
C {opin.sym} -400 -70 0 0 {name=p12 lab=BBN}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=VCM}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p15 lab=VSS}
C {mixer.sym} 0 0 0 0 {name=xmixer}
C {lab_pin.sym} -100 -40 0 0 {name=l_xmixer_RFIN lab=RFIN}
C {lab_pin.sym} -100 -20 0 0 {name=l_xmixer_LOP lab=LOP}
C {lab_pin.sym} -100 0 0 0 {name=l_xmixer_LON lab=LON}
C {lab_pin.sym} 100 -40 0 0 {name=l_xmixer_IB lab=IB}
C {lab_pin.sym} 100 -20 0 0 {name=l_xmixer_OUTP lab=MOP}
C {lab_pin.sym} 100 0 0 0 {name=l_xmixer_OUTN lab=MON}
C {lab_pin.sym} 100 20 0 0 {name=l_xmixer_VDD lab=VDD}
C {lab_pin.sym} 100 40 0 0 {name=l_xmixer_VSS lab=VSS}
C {lab_pin.sym} -100 20 0 0 {name=l_xmixer_GP lab=GP}
C {lab_pin.sym} -100 40 0 0 {name=l_xmixer_GN lab=GN}
C {notch.sym} 300 0 0 0 {name=xnotch}
C {lab_pin.sym} 200 -60 0 0 {name=l_xnotch_INP lab=MOP}
C {lab_pin.sym} 200 -40 0 0 {name=l_xnotch_INN lab=MON}
C {lab_pin.sym} 200 -20 0 0 {name=l_xnotch_TBP lab=TBP}
C {lab_pin.sym} 200 0 0 0 {name=l_xnotch_TBN lab=TBN}
C {lab_pin.sym} 200 20 0 0 {name=l_xnotch_EN_RX lab=EN_RX}
C {lab_pin.sym} 200 40 0 0 {name=l_xnotch_EN_TEST lab=EN_TEST}
C {lab_pin.sym} 200 60 0 0 {name=l_xnotch_SETTLE lab=SETTLE}
C {lab_pin.sym} 400 -60 0 0 {name=l_xnotch_NG lab=NG}
C {lab_pin.sym} 400 -40 0 0 {name=l_xnotch_VCM lab=VCM}
C {lab_pin.sym} 400 -20 0 0 {name=l_xnotch_OUTP lab=BGP}
C {lab_pin.sym} 400 0 0 0 {name=l_xnotch_OUTN lab=BGN}
C {lab_pin.sym} 400 20 0 0 {name=l_xnotch_VDD lab=VDD}
C {lab_pin.sym} 400 40 0 0 {name=l_xnotch_VSS lab=VSS}
C {baseband_amp.sym} 600 0 0 0 {name=xbb}
C {lab_pin.sym} 500 -30 0 0 {name=l_xbb_INP lab=BGP}
C {lab_pin.sym} 500 -10 0 0 {name=l_xbb_INN lab=BGN}
C {lab_pin.sym} 500 10 0 0 {name=l_xbb_IB lab=IB}
C {lab_pin.sym} 700 -30 0 0 {name=l_xbb_BBP lab=BBP}
C {lab_pin.sym} 700 -10 0 0 {name=l_xbb_BBN lab=BBN}
C {lab_pin.sym} 700 10 0 0 {name=l_xbb_VDD lab=VDD}
C {lab_pin.sym} 700 30 0 0 {name=l_xbb_VSS lab=VSS}
