bbpd testbench: sextant codes, resolution and sampling offset

.include ../build/corners/tt.inc
.include ../circuits/refpulse.sp
.include ../circuits/bbpd.sp

* tap stand-in: frequency, single-ended swing, common mode, P1's rising crossing,
* and a differential step pattern for the resolution run
.param fref=400e6
.param ftap={(16 + 1/6)*fref}
.param swing=0.3 cm=0.5
.param tref=500p
.param tcross={tref + 75p - 1/(12*ftap)}
.param steps=0
.param rtap=1k

* the stand-in's timing as node voltages, in ns and GHz, for the checks below
Vinfo_tcross info_tcross 0 {tcross*1e9}
Vinfo_ftap info_ftap 0 {ftap*1e-9}

* Newton iterations stall near the default 1 pA current tolerance with these models,
* so it is relaxed to 100 pA, far below the microamps that switch here.
.options abstol=1e-10

* supply ramp, so the operating point does not hang on the undefined state of the kit flops
Vsupply VDD 0 pwl(0 0 200p {vdd})

* reference with real edges through kit inverters
Vref ref_source 0 pulse(0 {vdd} {tref} 20p 20p 1230p 2500p)
Xref_inv1 0 VDD ref_source ref_mid INVx1_ASAP7_75t_R
Xref_inv2 0 VDD ref_mid REF INVx2_ASAP7_75t_R
Venable enable_source 0 0
Xenable_buf 0 VDD enable_source INJ_EN BUFx2_ASAP7_75t_R
* SD at its mid code 32, PW at 0
Vtrim trim_source 0 0
Xtrim_buf 0 VDD trim_source TRIM BUFx2_ASAP7_75t_R
Xsd_top_buf 0 VDD VDD SD_TOP BUFx2_ASAP7_75t_R
Xref VDD 0 REF INJ_EN TRIM TRIM TRIM TRIM TRIM SD_TOP TRIM TRIM TRIM INJ SMP CKR refpulse

* INJ load: about the ring's switch gates, which this testbench leaves out
Cinj INJ 0 10f

* three-phase CML stand-in, rising crossings 60 degrees apart: P1 N2 P3 N1 P2 N3
Vp1 source_p1 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 0/6)})
Vn2 source_n2 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 1/6)})
Vp3 source_p3 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 2/6)})
Vn1 source_n1 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 3/6)})
Vp2 source_p2 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 4/6)})
Vn3 source_n3 0 sin({cm} {swing/2} {ftap} 0 0 {-360*(ftap*tcross + 5/6)})

* differential steps for the resolution run, one a cycle, changed while REF is low:
* 20, 10, 5, 2 and 1 mV, each sign in turn
Vstep1 step_p1 source_p1 pwl(0 {steps*0.02}
+ 1.75n {steps*0.02} 1.77n {steps*(-0.02)}
+ 4.25n {steps*(-0.02)} 4.27n {steps*0.01}
+ 6.75n {steps*0.01} 6.77n {steps*(-0.01)}
+ 9.25n {steps*(-0.01)} 9.27n {steps*0.005}
+ 11.75n {steps*0.005} 11.77n {steps*(-0.005)}
+ 14.25n {steps*(-0.005)} 14.27n {steps*0.002}
+ 16.75n {steps*0.002} 16.77n {steps*(-0.002)}
+ 19.25n {steps*(-0.002)} 19.27n {steps*0.001}
+ 21.75n {steps*0.001} 21.77n {steps*(-0.001)})
Vstep2 step_p2 source_p2 pwl(0 {steps*0.02}
+ 1.75n {steps*0.02} 1.77n {steps*(-0.02)}
+ 4.25n {steps*(-0.02)} 4.27n {steps*0.01}
+ 6.75n {steps*0.01} 6.77n {steps*(-0.01)}
+ 9.25n {steps*(-0.01)} 9.27n {steps*0.005}
+ 11.75n {steps*0.005} 11.77n {steps*(-0.005)}
+ 14.25n {steps*(-0.005)} 14.27n {steps*0.002}
+ 16.75n {steps*0.002} 16.77n {steps*(-0.002)}
+ 19.25n {steps*(-0.002)} 19.27n {steps*0.001}
+ 21.75n {steps*0.001} 21.77n {steps*(-0.001)})
Vstep3 step_p3 source_p3 pwl(0 {steps*0.02}
+ 1.75n {steps*0.02} 1.77n {steps*(-0.02)}
+ 4.25n {steps*(-0.02)} 4.27n {steps*0.01}
+ 6.75n {steps*0.01} 6.77n {steps*(-0.01)}
+ 9.25n {steps*(-0.01)} 9.27n {steps*0.005}
+ 11.75n {steps*0.005} 11.77n {steps*(-0.005)}
+ 14.25n {steps*(-0.005)} 14.27n {steps*0.002}
+ 16.75n {steps*0.002} 16.77n {steps*(-0.002)}
+ 19.25n {steps*(-0.002)} 19.27n {steps*0.001}
+ 21.75n {steps*0.001} 21.77n {steps*(-0.001)})

Rp1 step_p1 P1 {rtap}
Rn1 source_n1 N1 {rtap}
Rp2 step_p2 P2 {rtap}
Rn2 source_n2 N2 {rtap}
Rp3 step_p3 P3 {rtap}
Rn3 source_n3 N3 {rtap}
Cw_p1 P1 0 {cwire}
Cw_n1 N1 0 {cwire}
Cw_p2 P2 0 {cwire}
Cw_n2 N2 0 {cwire}
Cw_p3 P3 0 {cwire}
Cw_n3 N3 0 {cwire}

* own supply for the block, to measure its power
Vdut_supply dut_supply 0 pwl(0 0 200p {vdd})
Xdut dut_supply 0 SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2 bbpd

* each S drives an adc_bridge of the logic, here a kit inverter
Xload0 0 VDD S0 load0 INVx1_ASAP7_75t_R
Xload1 0 VDD S1 load1 INVx1_ASAP7_75t_R
Xload2 0 VDD S2 load2 INVx1_ASAP7_75t_R

.control
set num_threads=1

* Vectors live in the plot of one run, so anything kept across runs is a variable (set).

* resolution: DC differential steps of 20, 10, 5, 2 and 1 mV, alternating in sign
alterparam swing = 0
alterparam steps = 1
reset
tran 1p 25.6n
let half = vecmax(v(VDD))/2
meas tran smp_first when v(SMP)=$&half rise=1 td=400p
set first_edge = "$&smp_first"
set resolution_mv = 0
set resolved = 1
foreach k 0 1 2 3 4 5 6 7 8 9
  let edge = $k + 1
  let next = $k + 2
  meas tran read_time when v(CKR)=$&half rise=$&next td=400p
  meas tran s0_read find v(S0) at=$&read_time
  meas tran s1_read find v(S1) at=$&read_time
  meas tran s2_read find v(S2) at=$&read_time
  let code = (s0_read gt half) + 2*(s1_read gt half) + 4*(s2_read gt half)
  let positive = ($k - 2*floor($k/2)) eq 0
  let good = code eq 7*positive
  let still = $resolved * good
  set resolved = "$&still"
  let level = 20*($k lt 2) + 10*($k gt 1)*($k lt 4) + 5*($k gt 3)*($k lt 6) + 2*($k gt 5)*($k lt 8) + ($k gt 7)
  if $resolved = 1
    if $k gt 0
      if ($k - 2*floor($k/2)) = 1
        set resolution_mv = "$&level"
      end
    end
  end
end
meas tran smp_last when v(SMP)=$&half rise=10 td=400p
meas tran decide_last when v(xdut.hold0)=$&half fall=1 td=$&smp_last
let decision_ps_1mv = (decide_last - smp_last)*1e12
echo "resolution_mv = $resolution_mv"
print decision_ps_1mv


* sextant codes, sampled at the centre of each sextant
* The tap runs 1/6 period ahead of REF each cycle, so six samples cover a period. The code of
* sample k is read at CKR's rising edge k+1, where the logic takes it. Three runs: nominal taps
* at N = 16, then weak and low taps at N = 14, then strong and high taps at N = 18.
alterparam steps = 0
set code_errors = 0
foreach run 0 1 2
  if $run = 0
    set frequency = 6.4667e9
    alterparam swing = 0.3
    alterparam cm = 0.5
  end
  if $run = 1
    set frequency = 5.6667e9
    alterparam swing = 0.25
    alterparam cm = 0.45
  end
  if $run = 2
    set frequency = 7.1333e9
    alterparam swing = 0.35
    alterparam cm = 0.6
  end
  alterparam ftap = $frequency
  let start = $first_edge - 1/(12*$frequency)
  alterparam tcross = $&start
  reset
  tran 1p 15.6n
  let half = vecmax(v(VDD))/2
  foreach k 0 1 2 3 4 5
    let edge = $k + 1
    let next = $k + 2
    meas tran smp_time when v(SMP)=$&half rise=$&edge td=400p
    meas tran read_time when v(CKR)=$&half rise=$&next td=400p
    meas tran s0_read find v(S0) at=$&read_time
    meas tran s1_read find v(S1) at=$&read_time
    meas tran s2_read find v(S2) at=$&read_time
    let code = (s0_read gt half) + 2*(s1_read gt half) + 4*(s2_read gt half)
    let cycles = v(info_ftap)[0]*(smp_time*1e9 - v(info_tcross)[0])
    let phase = cycles - floor(cycles)
    let bit0 = phase lt 0.5
    let shifted = phase - 4/6 - floor(phase - 4/6)
    let bit1 = shifted lt 0.5
    let shifted = phase - 2/6 - floor(phase - 2/6)
    let bit2 = shifted lt 0.5
    let expected = bit0 + 2*bit1 + 4*bit2
    let total = $code_errors + (code ne expected)
    set code_errors = "$&total"
    let degrees = floor(360*phase + 0.5)
    if $run = 0
      echo "code_at_$&degrees = $&code"
      echo "expected_at_$&degrees = $&expected"
    end
  end

  * tap load as charge over swing on P1, with SMP high and with SMP low
  if $run = 0
    meas tran tap_swing pp v(P1) from=3.2n to=3.6n
    meas tran tap_current_high pp i(Vstep1) from=3.2n to=3.6n
    meas tran tap_current_low pp i(Vstep1) from=4.5n to=4.9n
    let input_cap_ff = tap_current_high/(2*pi*v(info_ftap)[0]*1e9*tap_swing)*1e15 - 0.15
    let input_cap_reset_ff = tap_current_low/(2*pi*v(info_ftap)[0]*1e9*tap_swing)*1e15 - 0.15
    print input_cap_ff input_cap_reset_ff

    * delay of the tap behind its source, the part of the offset below that is the bench's
    meas tran source_cross when v(step_p1)=v(source_n1) cross=1 td=2.0n
    meas tran tap_cross when v(P1)=v(N1) cross=1 td=2.0n
    let tap_lag_ps = (tap_cross - source_cross)*1e12
    print tap_lag_ps

    * power over one reference cycle, S loads included
    meas tran dut_current avg i(Vdut_supply) from=3.0n to=5.5n
    let power_uw = -dut_current*vecmax(v(VDD))*1e6
    print power_uw
  end
end
echo "code_errors = $code_errors"

* sampling offset: bisect P1's crossing time against the first SMP edge at 6.4 GHz
* A rising crossing before the edge leaves P1 above N1, so the bit is 1.
alterparam ftap = 6.4e9
alterparam swing = 0.3
alterparam cm = 0.5
alterparam steps = 0
let stop = $first_edge + 250e-12
let read = $first_edge + 200e-12
set stop_time = "$&stop"
set read_time = "$&read"
* direction 1 bisects the rising crossing, 0 the falling one
foreach direction 1 0
  let bound = $first_edge - 10e-12
  set early = "$&bound"
  let bound = $first_edge + 10e-12
  set late = "$&bound"
  foreach step 1 2 3 4 5 6 7 8 9
    let middle = ($early + $late)/2
    set middle_time = "$&middle"
    let start = middle
    if $direction = 0
      let start = middle - 0.5/6.4e9
    end
    alterparam tcross = $&start
    reset
    tran 1p $stop_time
    let half = vecmax(v(VDD))/2
    meas tran smp_time when v(SMP)=$&half rise=1 td=400p
    meas tran bit find v(xdut.hold0) at=$read_time
    let above = bit gt half
    if $direction = 0
      let above = 1 - above
    end
    if above
      set early = $middle_time
    else
      set late = $middle_time
    end
  end
  let offset = (($early + $late)/2 - smp_time)*1e12
  if $direction = 1
    echo "sampling_offset_rising_ps = $&offset"
  else
    echo "sampling_offset_falling_ps = $&offset"
  end
end
.endc
.end
