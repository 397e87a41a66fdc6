* divider stand-in: divide-by-N for N = 14..18, selected by NS4..NS0
.subckt divider VDD VSS CK NS0 NS1 NS2 NS3 NS4 DIV

* One fixed divider for each ratio runs all the time, and NS picks one. Any
* other NS holds DIV low.
.model divider_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divider_by14 d_fdiv(div_factor=14 high_cycles=7 i_count=0 rise_delay=1p fall_delay=1p)
.model divider_by15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=1p fall_delay=1p)
.model divider_by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
.model divider_by17 d_fdiv(div_factor=17 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
.model divider_by18 d_fdiv(div_factor=18 high_cycles=9 i_count=0 rise_delay=1p fall_delay=1p)
.model divider_select d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model divider_merge d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model divider_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=10p t_fall=10p)

Ain [CK NS0 NS1 NS2 NS3 NS4] [ck_d ns0_d ns1_d ns2_d ns3_d ns4_d] divider_in

Aby14 ck_d by14 divider_by14
Aby15 ck_d by15 divider_by15
Aby16 ck_d by16 divider_by16
Aby17 ck_d by17 divider_by17
Aby18 ck_d by18 divider_by18

* ratio select
Asel14 [by14 ~ns4_d ns3_d ns2_d ns1_d ~ns0_d] picked14 divider_select
Asel15 [by15 ~ns4_d ns3_d ns2_d ns1_d ns0_d] picked15 divider_select
Asel16 [by16 ns4_d ~ns3_d ~ns2_d ~ns1_d ~ns0_d] picked16 divider_select
Asel17 [by17 ns4_d ~ns3_d ~ns2_d ~ns1_d ns0_d] picked17 divider_select
Asel18 [by18 ns4_d ~ns3_d ~ns2_d ns1_d ~ns0_d] picked18 divider_select
Amerge [picked14 picked15 picked16 picked17 picked18] div_d divider_merge

Aout [div_d] [DIV] divider_out
.ends divider
