refpulse testbench: pulse width, sampling edge and logic clock

.include ../build/corners/tt.inc
.include ../circuits/refpulse.sp
.include ../circuits/ring.sp
.include ../circuits/bias.sp

* Newton iterations stall near the default 1 pA current tolerance with these models,
* so it is relaxed to 100 pA, far below the microamps that switch here.
.options abstol=1e-10
* With PW low the width varactors are deep off, and at ss_cold their internal drain nodes left
* the operating point singular. A 100 Mohm shunt on every node, as in the top-level decks, holds them.
.options rshunt=1e8

Vsupply VDD 0 {vdd}

* reference with real edges through kit inverters, first rising edge at 2.8 ns
Vref ref_source 0 pulse({vdd} 0 1.55n 20p 20p 1230p 2500p)
Xref_inv1 0 VDD ref_source ref_mid INVx1_ASAP7_75t_R
Xref_inv2 0 VDD ref_mid REF INVx2_ASAP7_75t_R

* injection enable from the logic, low for the second rising edge
Venable enable_source 0 pwl(0 {vdd} 3.1n {vdd} 3.12n 0 5.6n 0 5.62n {vdd})
Xenable_buf 0 VDD enable_source INJ_EN BUFx2_ASAP7_75t_R

* own supply for the block, to measure its power
Vdut_supply dut_supply 0 {vdd}
* trims from the logic, through kit buffers
.param pw=0 sd=0
Vpw0 pw0_source 0 {vdd*(pw - 2*floor(pw/2))}
Xpw0_buf 0 VDD pw0_source PW0 BUFx2_ASAP7_75t_R
Vpw1 pw1_source 0 {vdd*(floor(pw/2) - 2*floor(pw/4))}
Xpw1_buf 0 VDD pw1_source PW1 BUFx2_ASAP7_75t_R
Vpw2 pw2_source 0 {vdd*(floor(pw/4) - 2*floor(pw/8))}
Xpw2_buf 0 VDD pw2_source PW2 BUFx2_ASAP7_75t_R
Vsd0 sd0_source 0 {vdd*(sd - 2*floor(sd/2))}
Xsd0_buf 0 VDD sd0_source SD0 BUFx2_ASAP7_75t_R
Vsd1 sd1_source 0 {vdd*(floor(sd/2) - 2*floor(sd/4))}
Xsd1_buf 0 VDD sd1_source SD1 BUFx2_ASAP7_75t_R

Xdut dut_supply 0 REF INJ_EN SD0 SD1 PW0 PW1 PW2 INJ SMP CKR refpulse

* INJ load: the ring's injection switches, lowest band, no DAC current
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
Xring VDD 0 INJ VBI VBN VBN3 VBP3 IDAC 0 0 0 0 0 P1 N1 P2 N2 P3 N3 ring
Cw_inj INJ 0 {cwire}

* SMP and CKR loads: three sense amplifier clocks, the logic's clock and four retiming flops
* The capacitors stand for transistor gates, so they are not scaled by cfac.
Csmp SMP 0 3f
Cckr CKR 0 10f

* The load flops get their own supply, ramped up after the operating point, because four kit
* flops with no defined state leave no operating point at the cold corners.
Vflop_supply flop_supply 0 pwl(0 0 200p {vdd})
Xflop1 0 flop_supply CKR 0 flop1_q DFFHQNx1_ASAP7_75t_R
Xflop2 0 flop_supply CKR 0 flop2_q DFFHQNx1_ASAP7_75t_R
Xflop3 0 flop_supply CKR 0 flop3_q DFFHQNx1_ASAP7_75t_R
Xflop4 0 flop_supply CKR 0 flop4_q DFFHQNx1_ASAP7_75t_R

.tran 0.5p 9n

.control
set num_threads=1
run
let half = vecmax(v(VDD))/2
let quarter = vecmax(v(VDD))/4

* first rising edge, injection on
meas tran ref_rise when v(REF)=$&half rise=1 td=2.5n
meas tran inj_rise when v(INJ)=$&half rise=1 td=2.5n
meas tran inj_fall when v(INJ)=$&half fall=1 td=2.5n
meas tran smp_rise when v(SMP)=$&half rise=1 td=2.5n
meas tran ckr_rise when v(CKR)=$&half rise=1 td=2.5n
meas tran inj_quarter when v(INJ)=$&quarter rise=1 td=2.5n
let pulse_ps = (inj_fall - inj_rise)*1e12
let smp_delay_ps = (smp_rise - (inj_rise + inj_fall)/2)*1e12
let ckr_delay_ps = (ckr_rise - ref_rise)*1e12
let inj_edge_ps = (inj_rise - inj_quarter)*2e12
meas tran inj_peak max v(INJ) from=2.8n to=3.0n
let inj_swing = inj_peak/vecmax(v(VDD))

* second rising edge, injection off and SMP still running
meas tran inj_peak_off max v(INJ) from=5.3n to=7.8n
meas tran smp_rise_off when v(SMP)=$&half rise=1 from=5.3n
let inj_off = inj_peak_off lt quarter
let smp_when_off = (smp_rise_off gt 5.3n) and (smp_rise_off lt 5.5n)

* third rising edge, injection back on
meas tran inj_rise_on when v(INJ)=$&half rise=1 from=7.8n
meas tran inj_fall_on when v(INJ)=$&half fall=1 from=7.8n
let pulse_again_ps = (inj_fall_on - inj_rise_on)*1e12

* power over the first full cycle with injection on, loads included
meas tran dut_current avg i(Vdut_supply) from=2.7n to=5.2n
let power_uw = -dut_current*vecmax(v(VDD))*1e6

print pulse_ps smp_delay_ps ckr_delay_ps inj_off inj_swing inj_edge_ps smp_when_off pulse_again_ps power_uw
.endc
.end
