* naplock_logic in d_cosim, with the bridges to and from the analog nets
* ngspice runs naplock_cosim.vvp from its working folder, the run folder.
.model naplock_vvp d_cosim(simulation="ivlng" sim_args=["naplock_cosim.vvp"] delay=10p)
.model naplock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model naplock_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p)

.subckt naplock_logic_cosim VDD VSS RST_N CKR DIV S0 S1 S2 INJ_EN B0 B1 B2 B3 B4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4

* Digital nets carry a _d suffix. ngspice ignores case, so ckr and CKR would
* be one net, and the bridge would then drive its own input.

* din[5:0] and dout[31:0], MSB first
Ain [RST_N CKR DIV S2 S1 S0] [rst_n_d ckr_d div_d s2_d s1_d s0_d] naplock_in
Alogic [rst_n_d ckr_d div_d s2_d s1_d s0_d]
+ [inj_en_d b4_d b3_d b2_d b1_d b0_d ns4_d ns3_d ns2_d ns1_d ns0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ l5_d l4_d l3_d l2_d l1_d l0_d] naplock_vvp
Aout [inj_en_d b4_d b3_d b2_d b1_d b0_d ns4_d ns3_d ns2_d ns1_d ns0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ l5_d l4_d l3_d l2_d l1_d l0_d]
+ [INJ_EN B4 B3 B2 B1 B0 NS4 NS3 NS2 NS1 NS0
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 L5 L4 L3 L2 L1 L0] naplock_out
.ends naplock_logic_cosim

* The same with kit cells at the boundary, for transistor decks that include
* the kit: every control leaves through a BUFx2, and the logic's inputs load
* their nets with an INVx1 each, about a flop's pin.
.subckt naplock_logic_kit VDD VSS RST_N CKR DIV S0 S1 S2 INJ_EN B0 B1 B2 B3 B4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4
Xlogic VDD VSS RST_N CKR DIV S0 S1 S2 logic_inj_en logic_b0 logic_b1 logic_b2 logic_b3 logic_b4
+ logic_t0 logic_t1 logic_t2 logic_t3 logic_t4 logic_t5 logic_t6 logic_t7 logic_t8 logic_t9 logic_t10 logic_t11 logic_t12 logic_t13 logic_t14
+ logic_l0 logic_l1 logic_l2 logic_l3 logic_l4 logic_l5 logic_ns0 logic_ns1 logic_ns2 logic_ns3 logic_ns4 naplock_logic_cosim

* input loads
Xload_ckr VSS VDD CKR ckr_load INVx1_ASAP7_75t_R
Xload_div VSS VDD DIV div_load INVx1_ASAP7_75t_R
Xload_s0 VSS VDD S0 s0_load INVx1_ASAP7_75t_R
Xload_s1 VSS VDD S1 s1_load INVx1_ASAP7_75t_R
Xload_s2 VSS VDD S2 s2_load INVx1_ASAP7_75t_R

* output buffers
Xbuf_inj_en VSS VDD logic_inj_en INJ_EN BUFx2_ASAP7_75t_R
Xbuf_b0 VSS VDD logic_b0 B0 BUFx2_ASAP7_75t_R
Xbuf_b1 VSS VDD logic_b1 B1 BUFx2_ASAP7_75t_R
Xbuf_b2 VSS VDD logic_b2 B2 BUFx2_ASAP7_75t_R
Xbuf_b3 VSS VDD logic_b3 B3 BUFx2_ASAP7_75t_R
Xbuf_b4 VSS VDD logic_b4 B4 BUFx2_ASAP7_75t_R
Xbuf_t0 VSS VDD logic_t0 T0 BUFx2_ASAP7_75t_R
Xbuf_t1 VSS VDD logic_t1 T1 BUFx2_ASAP7_75t_R
Xbuf_t2 VSS VDD logic_t2 T2 BUFx2_ASAP7_75t_R
Xbuf_t3 VSS VDD logic_t3 T3 BUFx2_ASAP7_75t_R
Xbuf_t4 VSS VDD logic_t4 T4 BUFx2_ASAP7_75t_R
Xbuf_t5 VSS VDD logic_t5 T5 BUFx2_ASAP7_75t_R
Xbuf_t6 VSS VDD logic_t6 T6 BUFx2_ASAP7_75t_R
Xbuf_t7 VSS VDD logic_t7 T7 BUFx2_ASAP7_75t_R
Xbuf_t8 VSS VDD logic_t8 T8 BUFx2_ASAP7_75t_R
Xbuf_t9 VSS VDD logic_t9 T9 BUFx2_ASAP7_75t_R
Xbuf_t10 VSS VDD logic_t10 T10 BUFx2_ASAP7_75t_R
Xbuf_t11 VSS VDD logic_t11 T11 BUFx2_ASAP7_75t_R
Xbuf_t12 VSS VDD logic_t12 T12 BUFx2_ASAP7_75t_R
Xbuf_t13 VSS VDD logic_t13 T13 BUFx2_ASAP7_75t_R
Xbuf_t14 VSS VDD logic_t14 T14 BUFx2_ASAP7_75t_R
Xbuf_l0 VSS VDD logic_l0 L0 BUFx2_ASAP7_75t_R
Xbuf_l1 VSS VDD logic_l1 L1 BUFx2_ASAP7_75t_R
Xbuf_l2 VSS VDD logic_l2 L2 BUFx2_ASAP7_75t_R
Xbuf_l3 VSS VDD logic_l3 L3 BUFx2_ASAP7_75t_R
Xbuf_l4 VSS VDD logic_l4 L4 BUFx2_ASAP7_75t_R
Xbuf_l5 VSS VDD logic_l5 L5 BUFx2_ASAP7_75t_R
Xbuf_ns0 VSS VDD logic_ns0 NS0 BUFx2_ASAP7_75t_R
Xbuf_ns1 VSS VDD logic_ns1 NS1 BUFx2_ASAP7_75t_R
Xbuf_ns2 VSS VDD logic_ns2 NS2 BUFx2_ASAP7_75t_R
Xbuf_ns3 VSS VDD logic_ns3 NS3 BUFx2_ASAP7_75t_R
Xbuf_ns4 VSS VDD logic_ns4 NS4 BUFx2_ASAP7_75t_R
.ends naplock_logic_kit
