* refpulse: reference buffer, injection pulse and sampling edge

.subckt refpulse VDD VSS REF INJ_EN SD0 SD1 PW0 PW1 PW2 INJ SMP CKR

* input buffer
Nref_bar_n ref_bar REF VSS VSS nmos_lvt l=20n nfin=2  $ light load on the kit inverter driving REF
Nref_bar_p ref_bar REF VDD VDD pmos_lvt l=20n nfin=2  $ as NMOS, ASAP7 fins are balanced
Nref_buf_n ref_buf ref_bar VSS VSS nmos_lvt l=20n nfin=4  $ fans out to line, gate, latch and CKR
Nref_buf_p ref_buf ref_bar VDD VDD pmos_lvt l=20n nfin=4  $ as NMOS

* injection enable latch
* INJ_EN changes just after CKR rises, inside the pulse. The latch is open only while REF is low,
* so a change waits for the next whole pulse instead of chopping the current one. It is built
* here because the kit's DLLx1 stalls the operating point.
Nlatch_in_p1 latch_in_p INJ_EN VDD VDD pmos_lvt l=20n nfin=1  $ clocked inverter, slow input
Nlatch_in_p2 enable_bar ref_buf latch_in_p VDD pmos_lvt l=20n nfin=1  $ open while REF is low
Nlatch_in_n2 enable_bar ref_bar latch_in_n VSS nmos_lvt l=20n nfin=1  $ open while REF is low
Nlatch_in_n1 latch_in_n INJ_EN VSS VSS nmos_lvt l=20n nfin=1  $ clocked inverter, slow input
Nenable_n enable enable_bar VSS VSS nmos_lvt l=20n nfin=2  $ one gate of the pulse NAND
Nenable_p enable enable_bar VDD VDD pmos_lvt l=20n nfin=2  $ as NMOS
Nkeep_p1 keep_p enable VDD VDD pmos_lvt l=20n nfin=1  $ keeper, minimum
Nkeep_p2 enable_bar ref_bar keep_p VDD pmos_lvt l=20n nfin=1  $ holds while REF is high
Nkeep_n2 enable_bar ref_buf keep_n VSS nmos_lvt l=20n nfin=1  $ holds while REF is high
Nkeep_n1 keep_n enable VSS VSS nmos_lvt l=20n nfin=1  $ keeper, minimum

* pulse delay line
Ndelay1_n delay1 ref_buf VSS VSS nmos_slvt l=40n nfin=2  $ slvt at 40 nm spreads least over corners
Ndelay1_p delay1 ref_buf VDD VDD pmos_slvt l=40n nfin=2  $ as NMOS
Ndelay2_n delay2 delay1 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay2_p delay2 delay1 VDD VDD pmos_slvt l=40n nfin=2  $ line stage
Ndelay3_n delay3 delay2 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay3_p delay3 delay2 VDD VDD pmos_slvt l=40n nfin=2  $ line stage
Ndelay4_n delay4 delay3 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay4_p delay4 delay3 VDD VDD pmos_slvt l=40n nfin=2  $ line stage
Ndelay5_n delay5 delay4 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay5_p delay5 delay4 VDD VDD pmos_slvt l=40n nfin=2  $ line stage
Ndelay6_n delay6 delay5 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay6_p delay6 delay5 VDD VDD pmos_slvt l=40n nfin=2  $ line stage
Ndelay7_n delay7 delay6 VSS VSS nmos_slvt l=40n nfin=2  $ line stage
Ndelay7_p delay7 delay6 VDD VDD pmos_slvt l=40n nfin=2  $ line stage

* pulse gate, INJ = ref_buf and not delay7 and enable
Npulse_a_n pulse_bar ref_buf pulse_stack1 VSS nmos_slvt l=20n nfin=8  $ top of the stack, starts the pulse
Npulse_b_n pulse_stack1 delay7 pulse_stack2 VSS nmos_slvt l=20n nfin=8  $ stack of three into 48 fins
Npulse_c_n pulse_stack2 enable VSS VSS nmos_slvt l=20n nfin=8  $ stack of three into 48 fins
Npulse_a_p pulse_bar ref_buf VDD VDD pmos_slvt l=20n nfin=5  $ parallel pull-up
Npulse_b_p pulse_bar delay7 VDD VDD pmos_slvt l=20n nfin=7  $ ends the pulse, sets the width to 39 ps
Npulse_c_p pulse_bar enable VDD VDD pmos_slvt l=20n nfin=5  $ parallel pull-up
Ninj_n INJ pulse_bar VSS VSS nmos_slvt l=20n nfin=24  $ 320 switch fins in the ring, full swing in 39 ps
Ninj_p INJ pulse_bar VDD VDD pmos_slvt l=20n nfin=24  $ as NMOS

* replica of the pulse gate at a fifth to a third of its size
* The replica starts from delay2, so its edge comes out near the pulse centre after the two
* SMP stages below.
Nreplica_a_n replica_bar delay2 replica_stack1 VSS nmos_slvt l=20n nfin=3  $ a third of the pulse gate
Nreplica_b_n replica_stack1 VDD replica_stack2 VSS nmos_slvt l=20n nfin=3  $ held on, as delay7 is
Nreplica_c_n replica_stack2 VDD VSS VSS nmos_slvt l=20n nfin=3  $ held on, as enable is
Nreplica_a_p replica_bar delay2 VDD VDD pmos_slvt l=20n nfin=1  $ a fifth of the pulse gate
Nreplica_b_p replica_bar VDD VDD VDD pmos_slvt l=20n nfin=1  $ off, kept for its drain load
Nreplica_c_p replica_bar VDD VDD VDD pmos_slvt l=20n nfin=1  $ off, kept for its drain load
Nreplica_n replica replica_bar VSS VSS nmos_slvt l=20n nfin=5  $ a fifth of the INJ driver
Nreplica_p replica replica_bar VDD VDD pmos_slvt l=20n nfin=5  $ a fifth of the INJ driver
Nreplica_load_n replica_load replica VSS VSS nmos_lvt l=100n nfin=13  $ dummy gate, matches INJ's edge on the ring
Nreplica_load_p replica_load replica VDD VDD pmos_lvt l=100n nfin=13  $ dummy gate, matches INJ's edge on the ring

* sampling edge
Nsmp_bar_n smp_bar replica VSS VSS nmos_slvt l=20n nfin=4  $ fanout near 2.5 with the trim at 4
Nsmp_bar_p smp_bar replica VDD VDD pmos_slvt l=20n nfin=4  $ as NMOS
Nsmp_trim_n smp_trim smp_bar VSS VSS nmos_lvt l=20n nfin=4  $ SMP DELAY TRIM: 0.5 ps a fin, same fins in both
Nsmp_trim_p smp_trim smp_bar VDD VDD pmos_lvt l=20n nfin=4  $ SMP DELAY TRIM: 0.5 ps a fin, same fins in both
Nsmp_n SMP smp_bar VSS VSS nmos_slvt l=20n nfin=6  $ clocks three sense amplifiers, 48 gate fins
Nsmp_p SMP smp_bar VDD VDD pmos_slvt l=20n nfin=6  $ as NMOS

* logic clock
Nckr_bar_n ckr_bar ref_buf VSS VSS nmos_lvt l=20n nfin=3  $ predriver, fanout near 3
Nckr_bar_p ckr_bar ref_buf VDD VDD pmos_lvt l=20n nfin=3  $ as NMOS
Nckr_n CKR ckr_bar VSS VSS nmos_lvt l=20n nfin=8  $ 4 flop clocks and 10 fF of logic clock
Nckr_p CKR ckr_bar VDD VDD pmos_lvt l=20n nfin=8  $ as NMOS

* wire
Cw_ref_bar ref_bar VSS {cwire}
Cw_ref_buf ref_buf VSS {cwire}
Cw_latch_in_p latch_in_p VSS {cwire}
Cw_latch_in_n latch_in_n VSS {cwire}
Cw_enable_bar enable_bar VSS {cwire}
Cw_enable enable VSS {cwire}
Cw_keep_p keep_p VSS {cwire}
Cw_keep_n keep_n VSS {cwire}
Cw_delay1 delay1 VSS {cwire}
Cw_delay2 delay2 VSS {cwire}
Cw_delay3 delay3 VSS {cwire}
Cw_delay4 delay4 VSS {cwire}
Cw_delay5 delay5 VSS {cwire}
Cw_delay6 delay6 VSS {cwire}
Cw_delay7 delay7 VSS {cwire}
Cw_pulse_bar pulse_bar VSS {cwire}
Cw_pulse_stack1 pulse_stack1 VSS {cwire}
Cw_pulse_stack2 pulse_stack2 VSS {cwire}
Cw_replica_bar replica_bar VSS {cwire}
Cw_replica_stack1 replica_stack1 VSS {cwire}
Cw_replica_stack2 replica_stack2 VSS {cwire}
Cw_replica replica VSS {cwire}
Cw_replica_load replica_load VSS {cwire}
Cw_smp_bar smp_bar VSS {cwire}
Cw_smp_trim smp_trim VSS {cwire}
Cw_ckr_bar ckr_bar VSS {cwire}

.ends refpulse
