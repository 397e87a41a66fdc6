* bbpd stand-in: samples the three taps at SMP, retimes them on CKR's falling edge
.subckt bbpd VDD VSS SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2

* Taps and clocks pass bridges of equal delay, so the sample is taken at
* SMP's half-way crossing.
.model bbpd_sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model bbpd_clock adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bbpd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f)
.model bbpd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p)

Asense [%vd(P1 N1) %vd(P2 N2) %vd(P3 N3)] [above1 above2 above3] bbpd_sense
Aclock [SMP CKR] [smp_d ckr_d] bbpd_clock

* sample
Asample1 above1 smp_d NULL NULL held1 NULL bbpd_flop
Asample2 above2 smp_d NULL NULL held2 NULL bbpd_flop
Asample3 above3 smp_d NULL NULL held3 NULL bbpd_flop

* retime
Aretime1 held1 ~ckr_d NULL NULL retimed1 NULL bbpd_flop
Aretime2 held2 ~ckr_d NULL NULL retimed2 NULL bbpd_flop
Aretime3 held3 ~ckr_d NULL NULL retimed3 NULL bbpd_flop

Aout [retimed1 retimed2 retimed3] [S0 S1 S2] bbpd_out
.ends bbpd
