* refpulse stand-in: INJ pulse on each rising REF edge, SMP at the locked crossing, CKR
.subckt refpulse VDD VSS REF INJ_EN INJ SMP CKR

* INJ is 39 ps wide (T/4 at 6.4 GHz) between its 50% points. SMP crosses
* half way 7.4 ps ahead of INJ's centre, which is where the ring stand-in's
* P1 crosses when locked, since the pulse pulls the ring ahead during its
* first half. Every path sees the same 1 ps gate and 10 ps bridge edge.
.model refpulse_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model refpulse_width d_buffer(rise_delay=39p fall_delay=39p input_load=1f)
.model refpulse_sample d_buffer(rise_delay=13.1p fall_delay=13.1p input_load=1f)
.model refpulse_clock d_buffer(rise_delay=10p fall_delay=10p input_load=1f)
.model refpulse_gate d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model refpulse_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p)

Ain [REF INJ_EN] [ref_d enable_d] refpulse_in
Alate ref_d late_d refpulse_width
Apulse [ref_d ~late_d enable_d] inj_d refpulse_gate
Asample ref_d smp_d refpulse_sample
Aclock ref_d ckr_d refpulse_clock
Aout [inj_d smp_d ckr_d] [INJ SMP CKR] refpulse_out
.ends refpulse
