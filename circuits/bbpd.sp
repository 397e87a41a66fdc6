* bbpd: three sense amplifiers on the ring taps, held and retimed to CKR

.subckt bbpd VDD VSS SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2

* preamplifier 0, always on
* The taps see only this pair, whose bias never changes. Straight into the sense amplifiers,
* the taps carried 1 fF while sampling and 0.36 fF in reset, and the ring's period stepped when
* REF fell.
Npre_tail0 pre_tail0 VDD VSS VSS nmos_lvt l=40n nfin=3  $ triode tail, 45 to 108 uA at the taps' common mode in the ring
Npre_p0 pre_n0 P1 pre_tail0 VSS nmos_lvt l=20n nfin=8  $ 8 fins, 0.4 fF on each tap
Npre_n0 pre_p0 N1 pre_tail0 VSS nmos_lvt l=20n nfin=8
Rpre_p0 VDD pre_p0 {2k*rfac}  $ gain 0.76 to 1.30 over corners in the ring, a 5 ps pole on the sampler's gates
Rpre_n0 VDD pre_n0 {2k*rfac}

* sense amplifier 0, P1 over N1
Ntail0 tail0 SMP VSS VSS nmos_lvt l=20n nfin=8  $ 8 fins: 1 mV decided within 30 ps of SMP
Ninput_p0 drain_p0 pre_p0 tail0 VSS nmos_lvt l=20n nfin=16  $ 16 fins: 3-sigma offset near 16 mV, 12 to 21 mV at the taps
Ninput_n0 drain_n0 pre_n0 tail0 VSS nmos_lvt l=20n nfin=16
Nlatch_np0 sense_p0 sense_n0 drain_p0 VSS nmos_lvt l=20n nfin=4  $ a quarter of the input pair
Nlatch_nn0 sense_n0 sense_p0 drain_n0 VSS nmos_lvt l=20n nfin=4
Nlatch_pp0 sense_p0 sense_n0 VDD VDD pmos_lvt l=20n nfin=4
Nlatch_pn0 sense_n0 sense_p0 VDD VDD pmos_lvt l=20n nfin=4
Nreset_sp0 sense_p0 SMP VDD VDD pmos_lvt l=20n nfin=2  $ precharge done well within REF's low half
Nreset_sn0 sense_n0 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_dp0 drain_p0 SMP VDD VDD pmos_lvt l=20n nfin=2  $ clears the input pair's drains, so no decision is remembered
Nreset_dn0 drain_n0 SMP VDD VDD pmos_lvt l=20n nfin=2

* hold 0, set when sense_p0 falls
* The latch is driven through inverters. Straight from the sense nodes, its state-dependent load
* made the amplifier favour its previous decision by more than 10 mV.
Nset_n0 set0 sense_p0 VSS VSS nmos_lvt l=20n nfin=1  $ minimum, a light and even load on the sense nodes
Nset_p0 set0 sense_p0 VDD VDD pmos_lvt l=20n nfin=1
Nclear_n0 clear0 sense_n0 VSS VSS nmos_lvt l=20n nfin=1
Nclear_p0 clear0 sense_n0 VDD VDD pmos_lvt l=20n nfin=1
Nhold_an0 hold0 clear0 VSS VSS nmos_lvt l=20n nfin=1  $ NOR latch, minimum size
Nhold_bn0 hold0 hold_bar0 VSS VSS nmos_lvt l=20n nfin=1
Nhold_ap0 hold_stack0 clear0 VDD VDD pmos_lvt l=20n nfin=2  $ series pull-ups doubled
Nhold_bp0 hold0 hold_bar0 hold_stack0 VDD pmos_lvt l=20n nfin=2
Nhold_bar_an0 hold_bar0 set0 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_bn0 hold_bar0 hold0 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_ap0 hold_bar_stack0 set0 VDD VDD pmos_lvt l=20n nfin=2
Nhold_bar_bp0 hold_bar0 hold0 hold_bar_stack0 VDD pmos_lvt l=20n nfin=2

* preamplifier 1, same sizes as preamplifier 0
Npre_tail1 pre_tail1 VDD VSS VSS nmos_lvt l=40n nfin=3
Npre_p1 pre_n1 P2 pre_tail1 VSS nmos_lvt l=20n nfin=8
Npre_n1 pre_p1 N2 pre_tail1 VSS nmos_lvt l=20n nfin=8
Rpre_p1 VDD pre_p1 {2k*rfac}
Rpre_n1 VDD pre_n1 {2k*rfac}

* sense amplifier 1, P2 over N2, sized as amplifier 0
Ntail1 tail1 SMP VSS VSS nmos_lvt l=20n nfin=8
Ninput_p1 drain_p1 pre_p1 tail1 VSS nmos_lvt l=20n nfin=16
Ninput_n1 drain_n1 pre_n1 tail1 VSS nmos_lvt l=20n nfin=16
Nlatch_np1 sense_p1 sense_n1 drain_p1 VSS nmos_lvt l=20n nfin=4
Nlatch_nn1 sense_n1 sense_p1 drain_n1 VSS nmos_lvt l=20n nfin=4
Nlatch_pp1 sense_p1 sense_n1 VDD VDD pmos_lvt l=20n nfin=4
Nlatch_pn1 sense_n1 sense_p1 VDD VDD pmos_lvt l=20n nfin=4
Nreset_sp1 sense_p1 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_sn1 sense_n1 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_dp1 drain_p1 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_dn1 drain_n1 SMP VDD VDD pmos_lvt l=20n nfin=2

* hold 1, set when sense_p1 falls
Nset_n1 set1 sense_p1 VSS VSS nmos_lvt l=20n nfin=1
Nset_p1 set1 sense_p1 VDD VDD pmos_lvt l=20n nfin=1
Nclear_n1 clear1 sense_n1 VSS VSS nmos_lvt l=20n nfin=1
Nclear_p1 clear1 sense_n1 VDD VDD pmos_lvt l=20n nfin=1
Nhold_an1 hold1 clear1 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bn1 hold1 hold_bar1 VSS VSS nmos_lvt l=20n nfin=1
Nhold_ap1 hold_stack1 clear1 VDD VDD pmos_lvt l=20n nfin=2
Nhold_bp1 hold1 hold_bar1 hold_stack1 VDD pmos_lvt l=20n nfin=2
Nhold_bar_an1 hold_bar1 set1 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_bn1 hold_bar1 hold1 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_ap1 hold_bar_stack1 set1 VDD VDD pmos_lvt l=20n nfin=2
Nhold_bar_bp1 hold_bar1 hold1 hold_bar_stack1 VDD pmos_lvt l=20n nfin=2

* preamplifier 2, same sizes as preamplifier 0
Npre_tail2 pre_tail2 VDD VSS VSS nmos_lvt l=40n nfin=3
Npre_p2 pre_n2 P3 pre_tail2 VSS nmos_lvt l=20n nfin=8
Npre_n2 pre_p2 N3 pre_tail2 VSS nmos_lvt l=20n nfin=8
Rpre_p2 VDD pre_p2 {2k*rfac}
Rpre_n2 VDD pre_n2 {2k*rfac}

* sense amplifier 2, P3 over N3, sized as amplifier 0
Ntail2 tail2 SMP VSS VSS nmos_lvt l=20n nfin=8
Ninput_p2 drain_p2 pre_p2 tail2 VSS nmos_lvt l=20n nfin=16
Ninput_n2 drain_n2 pre_n2 tail2 VSS nmos_lvt l=20n nfin=16
Nlatch_np2 sense_p2 sense_n2 drain_p2 VSS nmos_lvt l=20n nfin=4
Nlatch_nn2 sense_n2 sense_p2 drain_n2 VSS nmos_lvt l=20n nfin=4
Nlatch_pp2 sense_p2 sense_n2 VDD VDD pmos_lvt l=20n nfin=4
Nlatch_pn2 sense_n2 sense_p2 VDD VDD pmos_lvt l=20n nfin=4
Nreset_sp2 sense_p2 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_sn2 sense_n2 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_dp2 drain_p2 SMP VDD VDD pmos_lvt l=20n nfin=2
Nreset_dn2 drain_n2 SMP VDD VDD pmos_lvt l=20n nfin=2

* hold 2, set when sense_p2 falls
Nset_n2 set2 sense_p2 VSS VSS nmos_lvt l=20n nfin=1
Nset_p2 set2 sense_p2 VDD VDD pmos_lvt l=20n nfin=1
Nclear_n2 clear2 sense_n2 VSS VSS nmos_lvt l=20n nfin=1
Nclear_p2 clear2 sense_n2 VDD VDD pmos_lvt l=20n nfin=1
Nhold_an2 hold2 clear2 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bn2 hold2 hold_bar2 VSS VSS nmos_lvt l=20n nfin=1
Nhold_ap2 hold_stack2 clear2 VDD VDD pmos_lvt l=20n nfin=2
Nhold_bp2 hold2 hold_bar2 hold_stack2 VDD pmos_lvt l=20n nfin=2
Nhold_bar_an2 hold_bar2 set2 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_bn2 hold_bar2 hold2 VSS VSS nmos_lvt l=20n nfin=1
Nhold_bar_ap2 hold_bar_stack2 set2 VDD VDD pmos_lvt l=20n nfin=2
Nhold_bar_bp2 hold_bar2 hold2 hold_bar_stack2 VDD pmos_lvt l=20n nfin=2

* retiming on CKR's falling edge
* SMP rises some 20 ps after CKR, so a rising-edge flop would race it. The held bit is taken
* half a reference cycle later, and the logic reads it on the next rising edge of CKR.
Xretime0 VSS VDD CKR hold_bar0 S0 DFFLQNx1_ASAP7_75t_R
Xretime1 VSS VDD CKR hold_bar1 S1 DFFLQNx1_ASAP7_75t_R
Xretime2 VSS VDD CKR hold_bar2 S2 DFFLQNx1_ASAP7_75t_R

* wire
Cw_pre_tail0 pre_tail0 VSS {cwire}
Cw_pre_p0 pre_p0 VSS {cwire}
Cw_pre_n0 pre_n0 VSS {cwire}
Cw_pre_tail1 pre_tail1 VSS {cwire}
Cw_pre_p1 pre_p1 VSS {cwire}
Cw_pre_n1 pre_n1 VSS {cwire}
Cw_pre_tail2 pre_tail2 VSS {cwire}
Cw_pre_p2 pre_p2 VSS {cwire}
Cw_pre_n2 pre_n2 VSS {cwire}
Cw_tail0 tail0 VSS {cwire}
Cw_drain_p0 drain_p0 VSS {cwire}
Cw_drain_n0 drain_n0 VSS {cwire}
Cw_sense_p0 sense_p0 VSS {cwire}
Cw_sense_n0 sense_n0 VSS {cwire}
Cw_set0 set0 VSS {cwire}
Cw_clear0 clear0 VSS {cwire}
Cw_hold0 hold0 VSS {cwire}
Cw_hold_bar0 hold_bar0 VSS {cwire}
Cw_hold_stack0 hold_stack0 VSS {cwire}
Cw_hold_bar_stack0 hold_bar_stack0 VSS {cwire}
Cw_tail1 tail1 VSS {cwire}
Cw_drain_p1 drain_p1 VSS {cwire}
Cw_drain_n1 drain_n1 VSS {cwire}
Cw_sense_p1 sense_p1 VSS {cwire}
Cw_sense_n1 sense_n1 VSS {cwire}
Cw_set1 set1 VSS {cwire}
Cw_clear1 clear1 VSS {cwire}
Cw_hold1 hold1 VSS {cwire}
Cw_hold_bar1 hold_bar1 VSS {cwire}
Cw_hold_stack1 hold_stack1 VSS {cwire}
Cw_hold_bar_stack1 hold_bar_stack1 VSS {cwire}
Cw_tail2 tail2 VSS {cwire}
Cw_drain_p2 drain_p2 VSS {cwire}
Cw_drain_n2 drain_n2 VSS {cwire}
Cw_sense_p2 sense_p2 VSS {cwire}
Cw_sense_n2 sense_n2 VSS {cwire}
Cw_set2 set2 VSS {cwire}
Cw_clear2 clear2 VSS {cwire}
Cw_hold2 hold2 VSS {cwire}
Cw_hold_bar2 hold_bar2 VSS {cwire}
Cw_hold_stack2 hold_stack2 VSS {cwire}
Cw_hold_bar_stack2 hold_bar_stack2 VSS {cwire}

.ends bbpd
