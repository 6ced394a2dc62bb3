.subckt encoder_cosim RSTN CAP C1 C2 C3 C4 C5 C6 C7 F0 F1
+ F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 D0 D1
+ D2 D3 D4 D5 VDD VSS

* INPUT LOADS
* A flop D pin is 1.5 fF in the typical Liberty. CAP and RSTN each drive the buf_4 at the root of a tree.
Cin_RSTN RSTN VSS 5f
Cin_CAP CAP VSS 5f
Cin_C1 C1 VSS 2f
Cin_C2 C2 VSS 2f
Cin_C3 C3 VSS 2f
Cin_C4 C4 VSS 2f
Cin_C5 C5 VSS 2f
Cin_C6 C6 VSS 2f
Cin_C7 C7 VSS 2f
Cin_F0 F0 VSS 2f
Cin_F1 F1 VSS 2f
Cin_F2 F2 VSS 2f
Cin_F3 F3 VSS 2f
Cin_F4 F4 VSS 2f
Cin_F5 F5 VSS 2f
Cin_F6 F6 VSS 2f
Cin_F7 F7 VSS 2f
Cin_F8 F8 VSS 2f
Cin_F9 F9 VSS 2f
Cin_F10 F10 VSS 2f
Cin_F11 F11 VSS 2f
Cin_F12 F12 VSS 2f
Cin_F13 F13 VSS 2f
Cin_F14 F14 VSS 2f
Cin_F15 F15 VSS 2f
Cin_F16 F16 VSS 2f

* BRIDGES AND ENCODER
* d_cosim maps the first node of a list to the MSB of the module's vector.
Ainput [ %vd(RSTN VSS) %vd(CAP VSS) %vd(C7 VSS) %vd(C6 VSS) %vd(C5 VSS) %vd(C4 VSS)
+ %vd(C3 VSS) %vd(C2 VSS) %vd(C1 VSS) %vd(F16 VSS) %vd(F15 VSS) %vd(F14 VSS)
+ %vd(F13 VSS) %vd(F12 VSS) %vd(F11 VSS) %vd(F10 VSS) %vd(F9 VSS) %vd(F8 VSS)
+ %vd(F7 VSS) %vd(F6 VSS) %vd(F5 VSS) %vd(F4 VSS) %vd(F3 VSS) %vd(F2 VSS)
+ %vd(F1 VSS) %vd(F0 VSS)
+ ] [ rstn_d cap_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d
+ f16_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d f8_d
+ f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d
+ ] input_bridge
Aencoder [ rstn_d cap_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d
+ f16_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d f8_d
+ f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d
+ ] [ d5_d d4_d d3_d d2_d d1_d d0_d ] encoder_model
Aoutput [ d5_d d4_d d3_d d2_d d1_d d0_d ] [ D5 D4 D3 D2 D1 D0 ] output_bridge

.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model encoder_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"] delay=1e-12
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12
.ends encoder_cosim
