refpulse testbench: pulse width, sampling edge, SD trim and a dropped pulse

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

* drop: INJ_EN low for one CKR cycle. sweep: SD steps through its codes, one a REF cycle.
.param pw=3 sd=32 sweep=0 codes=64 tref=2.5n
.param tfirst=1n
Vinfo_tref info_tref 0 {tref*1e9}
Vinfo_sweep info_sweep 0 {sweep}
Vinfo_codes info_codes 0 {codes}
Vinfo_tfirst info_tfirst 0 {tfirst*1e9}

* The supply ramps up because the kit flops and the width varactors leave no operating point
* at the cold corners.
Vsupply VDD 0 pwl(0 0 200p {vdd})
Vdut_supply dut_supply 0 pwl(0 0 200p {vdd})

* reference with real edges through kit inverters, REF edge k near tfirst + k*tref
Vref ref_source 0 pulse(0 {vdd} {tfirst} 20p 20p {tref/2 - 20p} {tref})
Xref_inv1 0 VDD ref_source ref_mid INVx1_ASAP7_75t_R
Xref_inv2 0 VDD ref_mid REF INVx2_ASAP7_75t_R

* injection enable from the logic
* In drop runs it falls just after CKR's rising edge 2, as a CKR flop would switch it, and
* rises again just after edge 3.
Venable enable_source 0 pwl(0 0 200p {vdd}
+ {tfirst + 2*tref + 60p} {vdd} {tfirst + 2*tref + 80p} {vdd*sweep}
+ {tfirst + 3*tref + 60p} {vdd*sweep} {tfirst + 3*tref + 80p} {vdd})
Xenable_buf 0 VDD enable_source INJ_EN BUFx2_ASAP7_75t_R

* trims from the logic, through kit buffers
Vpw0 pw0_source 0 {vdd*(floor(pw/1) - 2*floor(pw/2))}
Xpw0_buf 0 VDD pw0_source PW0 BUFx2_ASAP7_75t_R
Vpw1 pw1_source 0 {vdd*(floor(pw/2) - 2*floor(pw/4))}
Xpw1_buf 0 VDD pw1_source PW1 BUFx2_ASAP7_75t_R
Vpw2 pw2_source 0 {vdd*(floor(pw/4) - 2*floor(pw/8))}
Xpw2_buf 0 VDD pw2_source PW2 BUFx2_ASAP7_75t_R
* SD holds sd. The sweep of refpulse_bench gives code k - 1 to REF edge k, one code a cycle.
Vsd0 sd0_source 0 {vdd*(floor(sd/1) - 2*floor(sd/2))}
Xsd0_buf 0 VDD sd0_source SD0 BUFx2_ASAP7_75t_R
Vsd1 sd1_source 0 {vdd*(floor(sd/2) - 2*floor(sd/4))}
Xsd1_buf 0 VDD sd1_source SD1 BUFx2_ASAP7_75t_R
Vsd2 sd2_source 0 {vdd*(floor(sd/4) - 2*floor(sd/8))}
Xsd2_buf 0 VDD sd2_source SD2 BUFx2_ASAP7_75t_R
Vsd3 sd3_source 0 {vdd*(floor(sd/8) - 2*floor(sd/16))}
Xsd3_buf 0 VDD sd3_source SD3 BUFx2_ASAP7_75t_R
Vsd4 sd4_source 0 {vdd*(floor(sd/16) - 2*floor(sd/32))}
Xsd4_buf 0 VDD sd4_source SD4 BUFx2_ASAP7_75t_R
Vsd5 sd5_source 0 {vdd*(floor(sd/32) - 2*floor(sd/64))}
Xsd5_buf 0 VDD sd5_source SD5 BUFx2_ASAP7_75t_R

Xdut dut_supply 0 REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 INJ SMP CKR refpulse

* INJ load: the ring's injection switches, lowest band of range 2, no DAC current
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
Xring VDD 0 INJ VBI VBN VBN3 VBP3 IDAC 0 0 0 0 0 VDD VDD 0 P1 N1 P2 N2 P3 N3 ring
Cw_inj INJ 0 {cwire}

* SMP and CKR loads: three sense amplifier clocks, the logic's clock and four retiming flops
* The capacitors stand for transistor gates, so they are not scaled by cfac.
Csmp SMP 0 3f
Cckr CKR 0 10f
Xflop1 0 VDD CKR 0 flop1_q DFFHQNx1_ASAP7_75t_R
Xflop2 0 VDD CKR 0 flop2_q DFFHQNx1_ASAP7_75t_R
Xflop3 0 VDD CKR 0 flop3_q DFFHQNx1_ASAP7_75t_R
Xflop4 0 VDD CKR 0 flop4_q DFFHQNx1_ASAP7_75t_R

* time to the last edge measured: 4 in drop runs, one a code in sweep runs
.tran 0.5p {tfirst + (4 + (codes - 4)*sweep)*tref + 0.6*tref}

.control
set num_threads=1
run
let half = vecmax(v(VDD))/2
let quarter = vecmax(v(VDD))/4
let tref = v(info_tref)[0]*1e-9
let tfirst = v(info_tfirst)[0]*1e-9

* A failed measure keeps its old value, so each result is cleared first and checked against
* its window after.
if v(info_sweep)[0] > 0.5

* SD sweep: code k on REF edge k + 1
  set sweep_ok = 1
  let codes = v(info_codes)[0]
  let code = 0
  while code < codes
    let from = tfirst + (code + 1)*tref - 0.2*tref
    let to = from + 0.6*tref
    let ref_rise = 0
    let smp_rise = 0
    let inj_rise = 0
    let inj_fall = 0
    meas tran ref_rise when v(REF)=$&half rise=1 from=$&from to=$&to
    meas tran smp_rise when v(SMP)=$&half rise=1 from=$&from to=$&to
    meas tran inj_rise when v(INJ)=$&half rise=1 from=$&from to=$&to
    meas tran inj_fall when v(INJ)=$&half fall=1 from=$&from to=$&to
    let good = (ref_rise gt from) and (smp_rise gt ref_rise) and (inj_rise gt ref_rise) and (inj_fall gt inj_rise)
    if good = 0
      set sweep_ok = 0
    end
    let smp_ps = (smp_rise - ref_rise)*1e12
    let smp_centre_ps = (smp_rise - (inj_rise + inj_fall)/2)*1e12
    let width_ps = (inj_fall - inj_rise)*1e12
    echo "sd $&code smp_from_ref_ps $&smp_ps smp_from_centre_ps $&smp_centre_ps pulse_ps $&width_ps"
    let code = code + 1
  end
  echo "sweep_ok = $sweep_ok"

else

* dropped pulse: INJ_EN falls just after CKR's rising edge 2 and rises just after edge 3
  set drop_ok = 1
  foreach edge 1 2 3 4
    let from = tfirst + $edge*tref - 0.2*tref
    let to = from + 0.6*tref
    let ref_rise = 0
    let smp_rise = 0
    let ckr_rise = 0
    meas tran ref_rise when v(REF)=$&half rise=1 from=$&from to=$&to
    meas tran smp_rise when v(SMP)=$&half rise=1 from=$&from to=$&to
    meas tran ckr_rise when v(CKR)=$&half rise=1 from=$&from to=$&to
    meas tran inj_peak max v(INJ) from=$&from to=$&to
    let good = (ref_rise gt from) and (smp_rise gt ref_rise) and (ckr_rise gt ref_rise)
    if good = 0
      set drop_ok = 0
    end
    let smp_ps = (smp_rise - ref_rise)*1e12
    let ckr_ps = (ckr_rise - ref_rise)*1e12
    let inj_on = inj_peak gt half
    let inj_peak_rel = inj_peak/vecmax(v(VDD))
    set smp_edge$edge = "$&smp_ps"
    set ckr_edge$edge = "$&ckr_ps"
    set inj_on$edge = "$&inj_on"
    echo "edge $edge smp_from_ref_ps $&smp_ps ckr_from_ref_ps $&ckr_ps inj_peak_over_supply $&inj_peak_rel"
  end

* pulses on edges 2 and 4, with SMP measured from the pulse's centre on edge 2
  foreach edge 2 4
    let from = tfirst + $edge*tref - 0.2*tref
    let to = from + 0.6*tref
    let inj_rise = 0
    let inj_fall = 0
    meas tran inj_rise when v(INJ)=$&half rise=1 from=$&from to=$&to
    meas tran inj_fall when v(INJ)=$&half fall=1 from=$&from to=$&to
    meas tran smp_rise when v(SMP)=$&half rise=1 from=$&from to=$&to
    if (inj_rise lt from) or (inj_fall lt inj_rise)
      set drop_ok = 0
    end
    let width_ps = (inj_fall - inj_rise)*1e12
    let smp_centre_ps = (smp_rise - (inj_rise + inj_fall)/2)*1e12
    echo "edge $edge pulse_ps $&width_ps smp_from_centre_ps $&smp_centre_ps"
  end

* INJ_EN against CKR's rising edge 2
  let from = tfirst + 2*tref - 0.2*tref
  let to = from + 0.6*tref
  let enable_fall = 0
  meas tran ckr_two when v(CKR)=$&half rise=1 from=$&from to=$&to
  meas tran enable_fall when v(INJ_EN)=$&half fall=1 from=$&from to=$&to
  if enable_fall lt from
    set drop_ok = 0
  end
  let enable_after_ckr_ps = (enable_fall - ckr_two)*1e12

* shifts against edge 2, the last normal cycle
  let smp_shift_dropped_ps = $smp_edge3 - $smp_edge2
  let smp_shift_next_ps = $smp_edge4 - $smp_edge2
  let ckr_shift_dropped_ps = $ckr_edge3 - $ckr_edge2
  let ckr_shift_next_ps = $ckr_edge4 - $ckr_edge2
  let dropped_only_edge3 = ($inj_on1 = 1) and ($inj_on2 = 1) and ($inj_on3 = 0) and ($inj_on4 = 1)
  print enable_after_ckr_ps smp_shift_dropped_ps smp_shift_next_ps ckr_shift_dropped_ps ckr_shift_next_ps dropped_only_edge3
  echo "drop_ok = $drop_ok"
end

* power over REF cycle 1, loads included
let from = tfirst + tref - 0.2*tref
let to = from + tref
meas tran dut_current avg i(Vdut_supply) from=$&from to=$&to
let power_uw = -dut_current*vecmax(v(VDD))*1e6
print power_uw
.endc
.end
