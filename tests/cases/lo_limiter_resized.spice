* lo_limiter with repeated instances and 1.5 times wider buffers, a test case for the operating point
.subckt lo_limiter LO OUT VDD VSS
XC1 LO IN cap_cmim w=20e-6 l=20e-6 m=1
XR1 IN X1 VSS rppd w=0.5e-6 l=20e-6 m=1 b=4

* self-biased stage, four copies each
XM1_1 X1 IN VSS VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XM1_2 X1 IN VSS VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XM1_3 X1 IN VSS VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XM1_4 X1 IN VSS VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XM2_1 X1 IN VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 m=1
XM2_2 X1 IN VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 m=1
XM2_3 X1 IN VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 m=1
XM2_4 X1 IN VDD VDD sg13_lv_pmos w=6u l=0.35u ng=2 m=1

* first buffer
XM3_1 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3_2 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3_3 X2 X1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4_1 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1
XM4_2 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1
XM4_3 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1
XM4_4 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1
XM4_5 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1
XM4_6 X2 X1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 m=1

* output stage
XM5_1 OUT X2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM5_2 OUT X2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM5_3 OUT X2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM6_1 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6_2 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6_3 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6_4 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6_5 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6_6 OUT X2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
.ends
