* refpulse: reference buffer, injection pulse and sampling edge

.subckt refpulse VDD VSS REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 INJ SMP CKR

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
Ndelay1_n delay1 ref_buf VSS VSS nmos_slvt l=40n nfin=4  $ slvt at 40 nm spreads least over corners, 4 fins against the trim loads
Ndelay1_p delay1 ref_buf VDD VDD pmos_slvt l=40n nfin=4  $ as NMOS
Ndelay2_n delay2 delay1 VSS VSS nmos_slvt l=40n nfin=4  $ line stage
Ndelay2_p delay2 delay1 VDD VDD pmos_slvt l=40n nfin=4  $ line stage
Ndelay3_n delay3 delay2 VSS VSS nmos_slvt l=40n nfin=4  $ line stage
Ndelay3_p delay3 delay2 VDD VDD pmos_slvt l=40n nfin=4  $ line stage
Ndelay4_n delay4 delay3 VSS VSS nmos_slvt l=40n nfin=4  $ line stage
Ndelay4_p delay4 delay3 VDD VDD pmos_slvt l=40n nfin=4  $ line stage
Ndelay5_n delay5 delay4 VSS VSS nmos_slvt l=40n nfin=4  $ line stage
Ndelay5_p delay5 delay4 VDD VDD pmos_slvt l=40n nfin=4  $ line stage

* pulse width trim, binary varactor loads on stages 1 to 4
* Each load is an NMOS gate on a line node with source and drain on an inverted PW bit. With
* the bit low they sit at VDD, the channel never forms and only overlap remains. Gate
* capacitance rather than {cfac} capacitors keeps the loads on the line's own corner.
Npw0_bar_n pw0_bar PW0 VSS VSS nmos_lvt l=20n nfin=2  $ holds the varactor channels against the line edges
Npw0_bar_p pw0_bar PW0 VDD VDD pmos_lvt l=20n nfin=2  $ as NMOS
Npw0_cap1 pw0_bar delay1 pw0_bar VSS nmos_slvt l=100n nfin=2  $ 4.3 ps of width a step at tt
Npw0_cap2 pw0_bar delay2 pw0_bar VSS nmos_slvt l=100n nfin=2
Npw0_cap3 pw0_bar delay3 pw0_bar VSS nmos_slvt l=100n nfin=2
Npw0_cap4 pw0_bar delay4 pw0_bar VSS nmos_slvt l=100n nfin=2
Npw1_bar_n pw1_bar PW1 VSS VSS nmos_lvt l=20n nfin=2
Npw1_bar_p pw1_bar PW1 VDD VDD pmos_lvt l=20n nfin=2
Npw1_cap1 pw1_bar delay1 pw1_bar VSS nmos_slvt l=100n nfin=4
Npw1_cap2 pw1_bar delay2 pw1_bar VSS nmos_slvt l=100n nfin=4
Npw1_cap3 pw1_bar delay3 pw1_bar VSS nmos_slvt l=100n nfin=4
Npw1_cap4 pw1_bar delay4 pw1_bar VSS nmos_slvt l=100n nfin=4
Npw2_bar_n pw2_bar PW2 VSS VSS nmos_lvt l=20n nfin=2
Npw2_bar_p pw2_bar PW2 VDD VDD pmos_lvt l=20n nfin=2
Npw2_cap1 pw2_bar delay1 pw2_bar VSS nmos_slvt l=100n nfin=8
Npw2_cap2 pw2_bar delay2 pw2_bar VSS nmos_slvt l=100n nfin=8
Npw2_cap3 pw2_bar delay3 pw2_bar VSS nmos_slvt l=100n nfin=8
Npw2_cap4 pw2_bar delay4 pw2_bar VSS nmos_slvt l=100n nfin=8

* pulse gate, INJ = ref_buf and not delay5 and enable
Npulse_a_n pulse_bar ref_buf pulse_stack1 VSS nmos_slvt l=20n nfin=8  $ top of the stack, starts the pulse
Npulse_b_n pulse_stack1 delay5 pulse_stack2 VSS nmos_slvt l=20n nfin=8  $ stack of three into 48 fins
Npulse_c_n pulse_stack2 enable VSS VSS nmos_slvt l=20n nfin=8  $ stack of three into 48 fins
Npulse_a_p pulse_bar ref_buf VDD VDD pmos_slvt l=20n nfin=5  $ parallel pull-up
Npulse_b_p pulse_bar delay5 VDD VDD pmos_slvt l=20n nfin=7  $ ends the pulse
Npulse_c_p pulse_bar enable VDD VDD pmos_slvt l=20n nfin=5  $ parallel pull-up
Ninj_n INJ pulse_bar VSS VSS nmos_slvt l=20n nfin=24  $ 320 switch fins in the ring, full swing in 39 ps
Ninj_p INJ pulse_bar VDD VDD pmos_slvt l=20n nfin=24  $ as NMOS

* dummy on the line
* The old sampling path loaded delay2 with these gates. They stay so that the line and the
* pulse keep the timing they were sized with.
Nline_load_n line_load delay2 VSS VSS nmos_slvt l=20n nfin=3
Nline_load_p line_load delay2 VDD VDD pmos_slvt l=20n nfin=1

* sampling edge
* SMP has its own path from ref_bar, away from the PW varactors. Taken from the line, it followed
* the pulse's centre as PW changed with N while the stable zero did not. The pulse's centre slows
* with the slvt line at the slow corners, and the two rvt stages make SMP slow with it.
Nsmp_a_n smp_a ref_bar VSS VSS nmos_rvt l=20n nfin=4  $ rvt, so SMP keeps pace with the line from tt to ss_hot
Nsmp_a_p smp_a ref_bar VDD VDD pmos_rvt l=20n nfin=4
Nsmp_b_n smp_b smp_a VSS VSS nmos_rvt l=20n nfin=8  $ fanout of two from smp_a, sets the fixed delay with it
Nsmp_b_p smp_b smp_a VDD VDD pmos_rvt l=20n nfin=8
Nsmp_buf_n smp_buf smp_b VSS VSS nmos_lvt l=20n nfin=6  $ sharp edge into the trim driver, so the SD steps stay even over the codes
Nsmp_buf_p smp_buf smp_b VDD VDD pmos_lvt l=20n nfin=6
Ntrim_drive_n trim_bar smp_buf VSS VSS nmos_rvt l=20n nfin=11  $ sets the SD step near 0.5 ps
Ntrim_drive_p trim_bar smp_buf VDD VDD pmos_rvt l=20n nfin=5  $ restores the trim node between edges
Nsmp_n SMP trim_bar VSS VSS nmos_rvt l=20n nfin=10  $ 3 fF and 48 sense amplifier fins
Nsmp_p SMP trim_bar VDD VDD pmos_rvt l=20n nfin=10

* SMP delay trim, binary varactors on trim_bar
* As the PW loads: with a bit high the channel node is at VSS and the gate adds its capacitance
* while trim_bar falls. Code 32 is the mid code.
Nsd_bar0_n sd_bar0 SD0 VSS VSS nmos_lvt l=20n nfin=2
Nsd_bar0_p sd_bar0 SD0 VDD VDD pmos_lvt l=20n nfin=2
Nsd_bar1_n sd_bar1 SD1 VSS VSS nmos_lvt l=20n nfin=2
Nsd_bar1_p sd_bar1 SD1 VDD VDD pmos_lvt l=20n nfin=2
Nsd_bar2_n sd_bar2 SD2 VSS VSS nmos_lvt l=20n nfin=4  $ from here up the bit's fins, so the channel charge does not lift the node
Nsd_bar2_p sd_bar2 SD2 VDD VDD pmos_lvt l=20n nfin=4
Nsd_bar3_n sd_bar3 SD3 VSS VSS nmos_lvt l=20n nfin=8
Nsd_bar3_p sd_bar3 SD3 VDD VDD pmos_lvt l=20n nfin=8
Nsd_bar4_n sd_bar4 SD4 VSS VSS nmos_lvt l=20n nfin=16
Nsd_bar4_p sd_bar4 SD4 VDD VDD pmos_lvt l=20n nfin=16
Nsd_bar5_n sd_bar5 SD5 VSS VSS nmos_lvt l=20n nfin=32
Nsd_bar5_p sd_bar5 SD5 VDD VDD pmos_lvt l=20n nfin=32
Nsd_cap0 sd_bar0 trim_bar sd_bar0 VSS nmos_slvt l=190n nfin=1  $ one step, shorter than the rest because a single fin carries more than half of two
Nsd_cap1 sd_bar1 trim_bar sd_bar1 VSS nmos_slvt l=200n nfin=2  $ 200 nm for a high ratio of channel to overlap
Nsd_cap2 sd_bar2 trim_bar sd_bar2 VSS nmos_slvt l=200n nfin=4
Nsd_cap3 sd_bar3 trim_bar sd_bar3 VSS nmos_slvt l=200n nfin=8
Nsd_cap4 sd_bar4 trim_bar sd_bar4 VSS nmos_slvt l=200n nfin=16
Nsd_cap5 sd_bar5 trim_bar sd_bar5 VSS nmos_slvt l=200n nfin=32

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
Cw_pw0_bar pw0_bar VSS {cwire}
Cw_pw1_bar pw1_bar VSS {cwire}
Cw_pw2_bar pw2_bar VSS {cwire}
Cw_pulse_bar pulse_bar VSS {cwire}
Cw_pulse_stack1 pulse_stack1 VSS {cwire}
Cw_pulse_stack2 pulse_stack2 VSS {cwire}
Cw_line_load line_load VSS {cwire}
Cw_smp_a smp_a VSS {cwire}
Cw_smp_b smp_b VSS {cwire}
Cw_smp_buf smp_buf VSS {cwire}
Cw_trim_bar trim_bar VSS {cwire}
Cw_sd_bar0 sd_bar0 VSS {cwire}
Cw_sd_bar1 sd_bar1 VSS {cwire}
Cw_sd_bar2 sd_bar2 VSS {cwire}
Cw_sd_bar3 sd_bar3 VSS {cwire}
Cw_sd_bar4 sd_bar4 VSS {cwire}
Cw_sd_bar5 sd_bar5 VSS {cwire}
Cw_ckr_bar ckr_bar VSS {cwire}

.ends refpulse
