* Karif receive front end, top level
.include inductor_q10.spice

* receive-mode stand-in for test_control
.subckt mode_inverter a y vddd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp y a vddd vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
.ends mode_inverter

.subckt karif_rx RF_IN LO_IP LO_IN LO_QP LO_QN BB_IP BB_IN BB_QP BB_QN IREF INOTCH SETTLE TEST TBUS_P
+ TBUS_N CLK RST_N VDD VDDD VSS

* mode controller on VDDD
* SPICE node names ignore case, so the switch line is settle_sw rather than the port's own name.
* Every deck sets control_view. Its 600 kit-cell transistors make a transient with the LO running
* about ten times slower, so decks that stay in receive mode take the mode lines from the pins
* through the inverters below, which give the controller's own receive-mode lines
* (en_rx high, en_test low, settle = SETTLE) once its hold after reset has ended.
.if (control_view == 1)
xcontrol TEST SETTLE CLK RST_N en_rx en_test settle_sw VDDD VSS test_control
.else
xtest_b TEST test_b VDDD VSS mode_inverter
xen_test test_b en_test VDDD VSS mode_inverter
xen_rx en_test en_rx VDDD VSS mode_inverter
xsettle_b SETTLE settle_b VDDD VSS mode_inverter
xsettle settle_b settle_sw VDDD VSS mode_inverter
.endif
* estimated wire loads: each control line runs to both channels
cw_en_rx en_rx VSS 40f
cw_en_test en_test VSS 40f
cw_settle settle_sw VSS 40f

* input switch, LNA and its three lumped inductors
xswitch RF_IN rfsw en_rx en_test VSS rf_switch
xlg rfsw lna_g inductor_q10 l=8.5n
xlna lna_g lna_s lna_out ib_lna VDD VSS lna
xls lna_s VSS inductor_q10 l=0.57n
* Ld resonates the LNA output with both C2 and Gm-gate series pairs, tuned on the extracted channel
xld VDD lna_out inductor_q10 l=5.1n
* estimated wire load: LNA output to both mixers
cw_lna_out lna_out VSS 30f

* LO limiters, one for each quad side
xlo_ip LO_IP lo_i_p VDD VSS lo_limiter
xlo_in LO_IN lo_i_n VDD VSS lo_limiter
xlo_qp LO_QP lo_q_p VDD VSS lo_limiter
xlo_qn LO_QN lo_q_n VDD VSS lo_limiter
* estimated wire loads: each LO line from its limiter to its quad
cw_lo_i_p lo_i_p VSS 20f
cw_lo_i_n lo_i_n VSS 20f
cw_lo_q_p lo_q_p VSS 20f
cw_lo_q_n lo_q_n VSS 20f

* I and Q channels; the notch replicas of both share INOTCH
xch_i lna_out lo_i_p lo_i_n TBUS_P TBUS_N en_rx en_test settle_sw INOTCH ib_ch_i BB_IP BB_IN vcm VDD VSS channel
xch_q lna_out lo_q_p lo_q_n TBUS_P TBUS_N en_rx en_test settle_sw INOTCH ib_ch_q BB_QP BB_QN vcm VDD VSS channel
* estimated wire loads: VCM and the notch gate line run between the channels
cw_vcm vcm VSS 50f
cw_inotch INOTCH VSS 50f

* bias
xbias IREF ib_lna ib_ch_i ib_ch_q vcm VDD VSS bias
.ends karif_rx
