ring_lock: injection lock of bias, ring and DAC at 16 x 400 MHz (ngspice -b ring_lock.sp, or -D code=N)
.include ../build/corners/tt.inc
.include ../circuits/bias.sp
.include ../circuits/ring.sp
.include ../circuits/dac.sp

.param band=13 code=472 inject=1 dv=0 tstep=1

* supply, stepped by dv at tstep (supply_step.py)
Vdd VDD 0 PWL(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd+dv})
Vss VSS 0 0

* blocks
Xbias VDD VSS VBN VBI VBN3 VBP3 VBD bias
Xring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3 ring
Xdac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IDAC dac

* injection pulse, 39 ps at half supply, once a reference period
Vref ref VSS PULSE(0 {inject*vdd} 1n 15p 15p 21p 2.5n)
Xinj1 VSS VDD ref injb INVx3_ASAP7_75t_R
Xinj2 VSS VDD injb INJ INVx11_ASAP7_75t_R

* band, range and code drivers (range 2)
Vb0 bsrc0 VSS {vdd*(floor(band/1)-2*floor(band/2))}
Xb0 VSS VDD bsrc0 B0 BUFx2_ASAP7_75t_R
Vb1 bsrc1 VSS {vdd*(floor(band/2)-2*floor(band/4))}
Xb1 VSS VDD bsrc1 B1 BUFx2_ASAP7_75t_R
Vb2 bsrc2 VSS {vdd*(floor(band/4)-2*floor(band/8))}
Xb2 VSS VDD bsrc2 B2 BUFx2_ASAP7_75t_R
Vb3 bsrc3 VSS {vdd*(floor(band/8)-2*floor(band/16))}
Xb3 VSS VDD bsrc3 B3 BUFx2_ASAP7_75t_R
Vb4 bsrc4 VSS {vdd*(floor(band/16)-2*floor(band/32))}
Xb4 VSS VDD bsrc4 B4 BUFx2_ASAP7_75t_R
Xrange0 VSS VDD VDD R0 BUFx2_ASAP7_75t_R
Xrange1 VSS VDD VDD R1 BUFx2_ASAP7_75t_R
Xrange2 VSS VDD VSS R2 BUFx2_ASAP7_75t_R
Vt0 tsrc0 VSS {vdd*min(max(floor(code/64)-0,0),1)}
Xt0 VSS VDD tsrc0 T0 BUFx2_ASAP7_75t_R
Vt1 tsrc1 VSS {vdd*min(max(floor(code/64)-1,0),1)}
Xt1 VSS VDD tsrc1 T1 BUFx2_ASAP7_75t_R
Vt2 tsrc2 VSS {vdd*min(max(floor(code/64)-2,0),1)}
Xt2 VSS VDD tsrc2 T2 BUFx2_ASAP7_75t_R
Vt3 tsrc3 VSS {vdd*min(max(floor(code/64)-3,0),1)}
Xt3 VSS VDD tsrc3 T3 BUFx2_ASAP7_75t_R
Vt4 tsrc4 VSS {vdd*min(max(floor(code/64)-4,0),1)}
Xt4 VSS VDD tsrc4 T4 BUFx2_ASAP7_75t_R
Vt5 tsrc5 VSS {vdd*min(max(floor(code/64)-5,0),1)}
Xt5 VSS VDD tsrc5 T5 BUFx2_ASAP7_75t_R
Vt6 tsrc6 VSS {vdd*min(max(floor(code/64)-6,0),1)}
Xt6 VSS VDD tsrc6 T6 BUFx2_ASAP7_75t_R
Vt7 tsrc7 VSS {vdd*min(max(floor(code/64)-7,0),1)}
Xt7 VSS VDD tsrc7 T7 BUFx2_ASAP7_75t_R
Vt8 tsrc8 VSS {vdd*min(max(floor(code/64)-8,0),1)}
Xt8 VSS VDD tsrc8 T8 BUFx2_ASAP7_75t_R
Vt9 tsrc9 VSS {vdd*min(max(floor(code/64)-9,0),1)}
Xt9 VSS VDD tsrc9 T9 BUFx2_ASAP7_75t_R
Vt10 tsrc10 VSS {vdd*min(max(floor(code/64)-10,0),1)}
Xt10 VSS VDD tsrc10 T10 BUFx2_ASAP7_75t_R
Vt11 tsrc11 VSS {vdd*min(max(floor(code/64)-11,0),1)}
Xt11 VSS VDD tsrc11 T11 BUFx2_ASAP7_75t_R
Vt12 tsrc12 VSS {vdd*min(max(floor(code/64)-12,0),1)}
Xt12 VSS VDD tsrc12 T12 BUFx2_ASAP7_75t_R
Vt13 tsrc13 VSS {vdd*min(max(floor(code/64)-13,0),1)}
Xt13 VSS VDD tsrc13 T13 BUFx2_ASAP7_75t_R
Vt14 tsrc14 VSS {vdd*min(max(floor(code/64)-14,0),1)}
Xt14 VSS VDD tsrc14 T14 BUFx2_ASAP7_75t_R
Vl0 lsrc0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
Xl0 VSS VDD lsrc0 L0 BUFx2_ASAP7_75t_R
Vl1 lsrc1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
Xl1 VSS VDD lsrc1 L1 BUFx2_ASAP7_75t_R
Vl2 lsrc2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
Xl2 VSS VDD lsrc2 L2 BUFx2_ASAP7_75t_R
Vl3 lsrc3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
Xl3 VSS VDD lsrc3 L3 BUFx2_ASAP7_75t_R
Vl4 lsrc4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
Xl4 VSS VDD lsrc4 L4 BUFx2_ASAP7_75t_R
Vl5 lsrc5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
Xl5 VSS VDD lsrc5 L5 BUFx2_ASAP7_75t_R

* next-stage loads
Clp1 P1 VSS 1f
Cln1 N1 VSS 1f
Clp2 P2 VSS 1f
Cln2 N2 VSS 1f
Clp3 P3 VSS 4f
Cln3 N3 VSS 4f

* The kit cells' extracted nets never settle to the default 1 pA current
* tolerance next to the DAC switch gates, and the run slows thirtyfold.
.option rshunt=1e8 abstol=1e-10

* unbalance the ring so it starts at once
.ic v(P1)=0.6 v(N1)=0.4

.control
set num_threads=1

if $?code
  alterparam code = $code
end

* free-running frequency at this code, injection off
alterparam inject = 0
reset
tran 1p 3n 0 1p
let diff = v(p1) - v(n1)
let first = -1
let second = -1
let last = -1
meas tran first when diff=0 rise=1 td=1n
meas tran second when diff=0 rise=2 td=1n
meas tran last when diff=0 rise=last td=1n
let ffree = 0
if first gt 0 & second gt first & last gt second
  let ffree = floor((last - first)/(second - first) + 0.5)/(last - first)/1e9
end
let detune = (ffree/6.4 - 1)*100
echo "f_free_ghz = $&ffree"
echo "detune_pct = $&detune"

* 30 reference cycles with injection
alterparam inject = 1
reset
tran 1p 78.6n 0 1p
let diff = v(p1) - v(n1)
let diff3 = v(p3) - v(n3)

* the last 10 reference cycles
let countmin = 99
let countmax = 0
let phasemin = 1e9
let phasemax = -1e9
let k = 21
while k le 30
  let knext = k + 1
  let edge = -1
  let edgenext = -1
  meas tran edge when v(inj)=0.35 rise=$&k
  meas tran edgenext when v(inj)=0.35 rise=$&knext

  * output periods in this reference period
  let count = 0
  let n = 1
  while n le 24
    let crossing = -1
    meas tran crossing when diff=0 rise=$&n td=$&edge
    if crossing gt 0 & crossing lt edgenext
      let count = n
    end
    let n = n + 1
  end

  * P3 crossing against the injection edge
  let p3cross = -1
  meas tran p3cross when diff3=0 rise=1 td=$&edge
  let phase = (p3cross - edge)*1e12
  if edge lt 0 | edgenext lt 0 | p3cross lt 0
    let phase = 1e3
  end
  echo "cycle $&k: periods $&count, P3 after INJ $&phase ps"
  if count lt countmin
    let countmin = count
  end
  if count gt countmax
    let countmax = count
  end
  if phase lt phasemin
    let phasemin = phase
  end
  if phase gt phasemax
    let phasemax = phase
  end
  let k = k + 1
end

meas tran injwidth trig v(inj) val=0.35 rise=30 targ v(inj) val=0.35 fall=30
let injps = injwidth*1e12
let phasespread = phasemax - phasemin
echo "inj_width_ps = $&injps"
echo "periods_min = $&countmin"
echo "periods_max = $&countmax"
echo "phase_spread_ps = $&phasespread"
.endc

.end
