outbuf testbench: tap pair at the ring's swing, 20 fF loads, duty cycle and settling from power-up

.include ../build/corners/tt.inc
.include ../circuits/outbuf.sp

.param fin=6.4e9
* P3's swing and common mode near 6.4 GHz at tt. Each corner's values are in the
* buffer's design note, and the ring itself drives the buffer in benches/divider_check.py.
.param swing=0.245
.param cm=0.58
.param tstop=8n
.csparam fin={fin}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* supply from power-up
Vdd VDD 0 pwl(0 0 100p {vdd})
Vss VSS 0 0

* tap pair
* The common mode ramps with the supply, and each side sees the 1 kohm
* source impedance of a resistor-loaded CML stage.
Vcm cmsrc 0 pwl(0 0 100p {cm})
Vsigp srcp cmsrc sin(0 {swing/2} {fin})
Vsign srcn cmsrc sin(0 {-swing/2} {fin})
Rsp srcp INP 1k
Rsn srcn INN 1k

Xbuf VDD VSS INP INN OUTP OUTN outbuf

* serializer load
Cloadp OUTP 0 20f
Cloadn OUTN 0 20f

.control
set num_threads=1

* command-line overrides, e.g. ngspice -D fin=7.2e9 -b outbuf_tb.sp
if $?fin
  alterparam fin=$fin
end
if $?tstop
  alterparam tstop=$tstop
end
if $?swing
  alterparam swing=$swing
end
if $?cm
  alterparam cm=$cm
end
reset

tran 0.5p $&tstop 0 0.5p
let half = vsupply/2
let period = 1/fin

* rising edges of OUTP
* The search ends on the first failed measure, which ngspice logs as an error.
let nmax = floor(tstop/period) + 2
let rise_at = vector(nmax)
let duty_at = vector(nmax)
let swing_at = vector(nmax)
let count = 0
let k = 1
while k <= nmax
  let tr = -1
  meas tran tr when v(OUTP)=$&half rise=$&k
  if tr < 0
    break
  end
  let rise_at[count] = tr
  let count = count + 1
  let k = k + 1
end

* duty cycle and swing of each cycle
let ncycle = count - 1
let j = 0
while j < ncycle
  let t0 = rise_at[j]
  let t1 = rise_at[j+1]
  let tf = -1
  meas tran tf when v(OUTP)=$&half fall=1 td=$&t0
  meas tran vmax max v(OUTP) from=$&t0 to=$&t1
  meas tran vmin min v(OUTP) from=$&t0 to=$&t1
  if tf > t0 and tf < t1
    let duty_at[j] = (tf - t0)/(t1 - t0)
  else
    let duty_at[j] = 0
  end
  let swing_at[j] = vmax - vmin
  let j = j + 1
end

* A run without enough clean cycles prints zeros and -1.
let nlast = 10
let duty_pct = 0
let swing_v = 0
let delay_ps = -1
let settle_ns = -1
let power_uw = 0
let cin_ff = 0
if ncycle >= nlast + 2

  * final duty cycle and swing over the last ten cycles
  let duty_sum = 0
  let swing_min = 10
  let j = ncycle - nlast
  while j < ncycle
    let duty_sum = duty_sum + duty_at[j]
    if swing_at[j] < swing_min
      let swing_min = swing_at[j]
    end
    let j = j + 1
  end
  let duty_final = duty_sum/nlast
  let duty_pct = 100*duty_final
  let swing_v = swing_min

  * settled once every later cycle is within one point of the final duty cycle at full swing
  let settle = 0
  let j = 0
  while j < ncycle
    if abs(duty_at[j] - duty_final) > 0.01 or swing_at[j] < 0.9*vsupply
      let settle = rise_at[j+1]
    end
    let j = j + 1
  end
  let settle_ns = 1e9*settle

  * delay from the input crossing to OUTP, on the last full cycle
  let tlast = rise_at[ncycle-2]
  let tin = -1
  let tout = -1
  meas tran tin when v(INP)=v(INN) rise=1 td=$&tlast
  meas tran tout when v(OUTP)=$&half rise=1 td=$&tin
  if tin > tlast and tout > tin
    let delay_ps = 1e12*(tout - tin)
  end

  * supply power over the last ten cycles
  let tfirst = rise_at[ncycle-nlast]
  let tfinal = rise_at[ncycle]
  meas tran supply_avg avg i(Vdd) from=$&tfirst to=$&tfinal
  let power_uw = -1e6*vsupply*supply_avg

  * input capacitance, from the INP current in phase with dv/dt
  let dvdt = deriv(v(INP))
  let current = (v(srcp) - v(INP))/1k
  let capacitive = current*dvdt
  let reference = dvdt*dvdt
  meas tran cap_num integ capacitive from=$&tfirst to=$&tfinal
  meas tran cap_den integ reference from=$&tfirst to=$&tfinal
  let cin_ff = 1e15*cap_num/cap_den
end

let fin_ghz = 1e-9*fin
echo
print fin_ghz duty_pct swing_v delay_ps settle_ns power_uw cin_ff
.endc
.end
