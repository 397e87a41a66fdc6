* naplock_logic in d_cosim, with the bridges to and from the analog nets
* ngspice runs naplock_cosim.vvp from its working folder, the run folder.
.model naplock_vvp d_cosim(simulation="ivlng" sim_args=["naplock_cosim.vvp"] delay=10p)
.model naplock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model naplock_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p)

.subckt naplock_logic_cosim VDD VSS RST_N CKR DIV S0 S1 S2 INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2
+ B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 LOCK

* Digital nets carry a _d suffix. ngspice ignores case, so ckr and CKR would
* be one net, and the bridge would then drive its own input.

* din[5:0] and dout[41:0], MSB first
Ain [RST_N CKR DIV S2 S1 S0] [rst_n_d ckr_d div_d s2_d s1_d s0_d] naplock_in
Alogic [rst_n_d ckr_d div_d s2_d s1_d s0_d]
+ [lock_d inj_en_d b4_d b3_d b2_d b1_d b0_d ns4_d ns3_d ns2_d ns1_d ns0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ l5_d l4_d l3_d l2_d l1_d l0_d sd5_d sd4_d sd3_d sd2_d sd1_d sd0_d pw2_d pw1_d pw0_d] naplock_vvp
Aout [lock_d inj_en_d b4_d b3_d b2_d b1_d b0_d ns4_d ns3_d ns2_d ns1_d ns0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ l5_d l4_d l3_d l2_d l1_d l0_d sd5_d sd4_d sd3_d sd2_d sd1_d sd0_d pw2_d pw1_d pw0_d]
+ [LOCK INJ_EN B4 B3 B2 B1 B0 NS4 NS3 NS2 NS1 NS0
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 L5 L4 L3 L2 L1 L0
+ SD5 SD4 SD3 SD2 SD1 SD0 PW2 PW1 PW0] naplock_out
.ends naplock_logic_cosim
