// Karif receive front end, behavioural model of both channels
`include "constants.vams"
`include "disciplines.vams"

module karif_rx(RF_IN, LO_IP, LO_IN, LO_QP, LO_QN, BB_IP, BB_IN, BB_QP, BB_QN, VDD, VSS);
    inout RF_IN, LO_IP, LO_IN, LO_QP, LO_QN, BB_IP, BB_IN, BB_QP, BB_QN, VDD, VSS;
    electrical RF_IN, LO_IP, LO_IN, LO_QP, LO_QN, BB_IP, BB_IN, BB_QP, BB_QN, VDD, VSS;

    // channel pole and notch states, one pair for each channel
    electrical pole_i, notch_i, pole_q, notch_q;

    // ports
    parameter real input_resistance = 50 from (0:inf);
    parameter real lo_resistance = 50 from (0:inf);
    // 1/V; tanh of 50 V^-1 times the 0.4 V LO difference gives 2/pi within 0.01 dB
    parameter real lo_sharpness = 50 from (0:inf);
    parameter real vdd_nominal = 1.2 from (0:inf);
    parameter real output_common_mode = 0.6;

    // channel I
    parameter real rf_gain_i = 4.0 from (0:inf);
    parameter real conversion_i = 0.9 from (0:inf);
    parameter real mixer_gain_i = 10.0 from (0:inf);
    parameter real baseband_gain_i = 2.0 from (0:inf);
    parameter real rf_third_order_i = 0.0;
    parameter real gate_third_order_i = 0.0;
    parameter real pole_hz_i = 15e6 from (0:inf);
    parameter real notch_hz_i = 5e3 from (0:inf);
    parameter real supply_gain_i = 0.0;

    // channel Q
    parameter real rf_gain_q = 4.0 from (0:inf);
    parameter real conversion_q = 0.9 from (0:inf);
    parameter real mixer_gain_q = 10.0 from (0:inf);
    parameter real baseband_gain_q = 2.0 from (0:inf);
    parameter real rf_third_order_q = 0.0;
    parameter real gate_third_order_q = 0.0;
    parameter real pole_hz_q = 15e6 from (0:inf);
    parameter real notch_hz_q = 5e3 from (0:inf);
    parameter real supply_gain_q = 0.0;

    real rf, rf_i, rf_q, ripple, mixed_i, mixed_q, gate_i, gate_q, out_i, out_q;

    analog begin
        // port loads
        I(RF_IN, VSS) <+ V(RF_IN, VSS) / input_resistance;
        I(LO_IP, VSS) <+ V(LO_IP, VSS) / lo_resistance;
        I(LO_IN, VSS) <+ V(LO_IN, VSS) / lo_resistance;
        I(LO_QP, VSS) <+ V(LO_QP, VSS) / lo_resistance;
        I(LO_QN, VSS) <+ V(LO_QN, VSS) / lo_resistance;

        // third-order terms of the LNA, the Gm stage and the quad, referred to the pin
        rf = V(RF_IN, VSS);
        rf_i = rf + rf_third_order_i * rf * rf * rf;
        rf_q = rf + rf_third_order_q * rf * rf * rf;

        // commutation by the sign of each LO pair
        mixed_i = rf_gain_i * conversion_i * mixer_gain_i * rf_i * tanh(lo_sharpness * V(LO_IP, LO_IN));
        mixed_q = rf_gain_q * conversion_q * mixer_gain_q * rf_q * tanh(lo_sharpness * V(LO_QP, LO_QN));

        // first-order channel pole, v + ddt(v) / (2 pi fp) = mixed
        I(pole_i) <+ V(pole_i) - mixed_i;
        I(pole_i) <+ ddt(V(pole_i)) / (`M_TWO_PI * pole_hz_i);
        I(pole_q) <+ V(pole_q) - mixed_q;
        I(pole_q) <+ ddt(V(pole_q)) / (`M_TWO_PI * pole_hz_q);

        // notch high-pass: the gate carries the pole output less its low-pass copy
        I(notch_i) <+ V(notch_i) - V(pole_i);
        I(notch_i) <+ ddt(V(notch_i)) / (`M_TWO_PI * notch_hz_i);
        I(notch_q) <+ V(notch_q) - V(pole_q);
        I(notch_q) <+ ddt(V(notch_q)) / (`M_TWO_PI * notch_hz_q);
        gate_i = V(pole_i) - V(notch_i);
        gate_q = V(pole_q) - V(notch_q);

        // baseband stage with its third-order term, and the supply coupling
        ripple = V(VDD, VSS) - vdd_nominal;
        out_i = baseband_gain_i * (gate_i + gate_third_order_i * gate_i * gate_i * gate_i) + supply_gain_i * ripple;
        out_q = baseband_gain_q * (gate_q + gate_third_order_q * gate_q * gate_q * gate_q) + supply_gain_q * ripple;

        V(BB_IP, VSS) <+ output_common_mode + out_i / 2;
        V(BB_IN, VSS) <+ output_common_mode - out_i / 2;
        V(BB_QP, VSS) <+ output_common_mode + out_q / 2;
        V(BB_QN, VSS) <+ output_common_mode - out_q / 2;
    end
endmodule
