divider testbench: its own outbuf driven at the ring's tap swing, division ratio from power-up

.include ../build/corners/tt.inc
.include ../circuits/outbuf.sp
.include ../circuits/divider.sp

* P3's swing and common mode on the fastest band (band 0, code 0) at tt, and 1.15 times
* that band's frequency. Each corner's values are in the divider's design note.
.param fin=9.57e9
.param n=16
.param start=0
.param tstop={3n + 7*n/fin}
.param tstep=1p
.param swing=0.165
.param cm=0.583
.csparam fin={fin}
.csparam n={n}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam vsupply={vdd}

* supply
* start=0 ramps the supply from 0 V with every node discharged. start=1
* begins with the supply up and the flops in an arbitrary state.
Vdd VDD 0 pwl(0 {start*vdd} 100p {vdd})
Vss VSS 0 0

* tap pair through the load resistance of a ring stage
Vcm cmsrc 0 pwl(0 0 100p {cm})
Vsigp srcp cmsrc sin(0 {swing/2} {fin})
Vsign srcn cmsrc sin(0 {-swing/2} {fin})
Rsp srcp INP 1k
Rsn srcn INN 1k

* clock path
Xbuf VDD VSS INP INN CK CKN outbuf
Cdummy CKN 0 20f

* division ratio from kit buffers, rising with the supply
Vns0 nsin0 0 pwl(0 {start*vdd*(floor(n/1)-2*floor(n/2))} 100p {vdd*(floor(n/1)-2*floor(n/2))})
Vns1 nsin1 0 pwl(0 {start*vdd*(floor(n/2)-2*floor(n/4))} 100p {vdd*(floor(n/2)-2*floor(n/4))})
Vns2 nsin2 0 pwl(0 {start*vdd*(floor(n/4)-2*floor(n/8))} 100p {vdd*(floor(n/4)-2*floor(n/8))})
Vns3 nsin3 0 pwl(0 {start*vdd*(floor(n/8)-2*floor(n/16))} 100p {vdd*(floor(n/8)-2*floor(n/16))})
Vns4 nsin4 0 pwl(0 {start*vdd*(floor(n/16)-2*floor(n/32))} 100p {vdd*(floor(n/16)-2*floor(n/32))})
Xns0 VSS VDD nsin0 NS0 BUFx2_ASAP7_75t_R
Xns1 VSS VDD nsin1 NS1 BUFx2_ASAP7_75t_R
Xns2 VSS VDD nsin2 NS2 BUFx2_ASAP7_75t_R
Xns3 VSS VDD nsin3 NS3 BUFx2_ASAP7_75t_R
Xns4 VSS VDD nsin4 NS4 BUFx2_ASAP7_75t_R

* own supply branch, to read the divider's power
Vdiv VDDDIV VDD 0
Xdiv VDDDIV VSS CK NS0 NS1 NS2 NS3 NS4 DIV divider
Xload VSS VDD DIV DIVB INVx1_ASAP7_75t_R

* flop state at t = 0 for start=1, all low for start=0
.ic v(xdiv.count0)={start*vdd} v(xdiv.mod0)=0 v(xdiv.count1)={start*vdd} v(xdiv.mod1)={start*vdd}
.ic v(xdiv.count2)=0 v(xdiv.mod2)={start*vdd} v(xdiv.count3)={start*vdd} v(xdiv.mod3)={start*vdd}

* With the kit cells attached, Newton stalls near the default 1 pA current
* tolerance and the time step collapses below 0.1 ps. 100 pA is still far
* below every switching current here.
.option abstol=1e-10

.control
set num_threads=1

* command-line overrides, e.g. ngspice -D n=14 -D fin=13e9 -D swing=0.15 -b divider_tb.sp
if $?swing
  alterparam swing=$swing
end
if $?cm
  alterparam cm=$cm
end
if $?fin
  alterparam fin=$fin
end
if $?n
  alterparam n=$n
end
if $?start
  alterparam start=$start
end
if $?tstop
  alterparam tstop=$tstop
end
if $?tstep
  alterparam tstep=$tstep
end
reset

tran $&tstep $&tstop 0 $&tstep uic
let half = vsupply/2

* rising edges of DIV
let nmax = 200
let rise_at = vector(nmax)
let count = 0
let k = 1
while k <= nmax
  let tr = -1
  meas tran tr when v(DIV)=$&half rise=$&k
  if tr < 0
    break
  end
  let rise_at[count] = tr
  let count = count + 1
  let k = k + 1
end

* input periods per DIV period, skipping the first two edges
let ratio = 0
let ratio_min = 0
let ratio_max = 0
let first_good = -1
let nskip = 2
let nused = count - 1 - nskip
if nused >= 3
  let ratio_min = 1e9
  let ratio_max = 0
  let j = nskip
  while j < count - 1
    let r = (rise_at[j+1] - rise_at[j])*fin
    if r < ratio_min
      let ratio_min = r
    end
    if r > ratio_max
      let ratio_max = r
    end
    let j = j + 1
  end
  let ratio = (rise_at[count-1] - rise_at[nskip])*fin/nused
end

* first DIV edge after which every period is exactly N, and the wrong
* periods before it
let wrong_periods = count - 1
let j = count - 2
while j >= 0
  let r = (rise_at[j+1] - rise_at[j])*fin
  if abs(r - n) > 0.25
    break
  end
  let first_good = rise_at[j]
  let wrong_periods = j
  let j = j - 1
end

* divider power over the counted periods
let power_uw = 0
if nused >= 3
  let tfirst = rise_at[nskip]
  let tfinal = rise_at[count-1]
  meas tran div_supply avg i(Vdiv) from=$&tfirst to=$&tfinal
  let power_uw = -1e6*vsupply*div_supply
end

let good_from_ns = -1
if first_good > 0
  let good_from_ns = 1e9*first_good
end
let fin_ghz = 1e-9*fin
let div_edges = count
echo
echo n = $&n
print fin_ghz div_edges ratio ratio_min ratio_max good_from_ns wrong_periods power_uw
.endc
.end
