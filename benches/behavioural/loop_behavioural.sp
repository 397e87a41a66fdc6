naplock behavioural closed loop, logic in d_cosim
* Run from a folder that holds naplock_cosim.vvp (see run_loop.py), e.g.
*   ngspice -b -D detune=0.005 -D phase0=0.5 .../loop_behavioural.sp
* detune is the ring's free-running offset at the preset codes, phase0 its
* starting phase in radians (0 is lock state A, pi is state B), stop the
* run's length in ns and step the largest time step in ps.

.param vdd=0.7 cfac=1 rfac=1 cwire=0.15f

.include bias.sp
.include ring.sp
.include dac.sp
.include refpulse.sp
.include bbpd.sp
.include outbuf.sp
.include divider.sp
.include ../../circuits/naplock.sp
.include cosim.inc

VDD VDD 0 {vdd}
* The first injection pulse is centred at four carrier periods (625 ps), so
* phase0 is the ring's phase at the first pulse.
VREF REF 0 PULSE(0 {vdd} 591p 15p 15p 1.235n 2.5n)
VRST RST_N 0 PWL(0 0 1n 0 1.01n {vdd})

Xtop VDD 0 REF INJ_EN B0 B1 B2 B3 B4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV naplock
Xlogic VDD 0 RST_N CKR DIV S0 S1 S2 INJ_EN B0 B1 B2 B3 B4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 naplock_logic_cosim

* serializer load
Cckp CKP 0 20f
Cckn CKN 0 20f

.control
set num_threads=1
if $?detune
else
  set detune=0.005
end
if $?phase0
else
  set phase0=0
end
if $?stop
else
  set stop=400
end
if $?step
else
  set step=1
end
* ngspice misreads a negative value that alterparam puts on a subcircuit
* call, so both values are passed as positive numbers
let detune_pct = 100*$detune
let fmid = 6.4e9*(1 + $detune)
let start = $phase0 + 2*pi
alterparam ring fmid=$&fmid
alterparam ring phase0=$&start
reset

save v(vdd) v(xtop.inj) v(xtop.xring.phase) v(xtop.xring.offset)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(l0) v(l1) v(l2) v(l3) v(l4) v(l5)

* uic, because the ring's phase integrator has no operating point
let tstop = $stop*1n
let tmax = $step*1p
tran $&tmax $&tstop 0 $&tmax uic

meas tran inj_rise when v(xtop.inj)=0.35 rise=1
meas tran inj_fall when v(xtop.inj)=0.35 fall=1
let inj_centre = (inj_rise + inj_fall)/2
set first = $&inj_centre
unlet inj_rise inj_fall inj_centre
set tstop = $&tstop
linearize

* The ring's phase is read 30 ps ahead of each pulse's centre, before INJ
* starts to rise, and carried to the centre at the carrier. It is wrapped
* into +-T/4 so that both lock states read alike.
let fcarrier = 6.4e9
let ncycles = floor(($tstop - $first)/2.5n)
let phase_ps = vector(ncycles)
let state = vector(ncycles)
let code_at = vector(ncycles)
let offset_at = vector(ncycles)
let code = (64*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14))+v(l0)+2*v(l1)+4*v(l2)+8*v(l3)+16*v(l4)+32*v(l5))/v(vdd)
let grid = time[1]-time[0]
let k = 0
while k lt ncycles
  let index = floor(($first - 30p + k*2.5n)/grid + 0.5)
  let theta = 2*pi*fcarrier*(time[index] + 30p) + $phase0 + v(xtop.xring.phase)[index]
  let phase_ps[k] = atan(tan(theta))/(2*pi*fcarrier)*1e12
  let state[k] = cos(theta) lt 0
  let code_at[k] = code[index]
  let offset_at[k] = v(xtop.xring.offset)[index]
  let k = k + 1
end

* figures over the last ten cycles
let last = ncycles - 1
let tail = ncycles - 10
let phase_tail = phase_ps[tail,last]
let phase_mean_ps = mean(phase_tail)
let phase_pp_ps = vecmax(phase_tail) - vecmin(phase_tail)
let code_tail = code_at[tail,last]
let code_preset = code_at[0]
let code_final = mean(code_tail)
let code_change = code_final - code_preset
let code_dither_pp = vecmax(code_tail) - vecmin(code_tail)
let offset_final_pct = 100*mean(offset_at[tail,last])
let offset_start_pct = 100*offset_at[0]

* settled: every later cycle within 2 ps of the final mean
let settle_cycles = 0
let k = 0
while k lt ncycles
  if abs(phase_ps[k] - phase_mean_ps) gt 2
    let settle_cycles = k + 1
  end
  let k = k + 1
end

let state_start = state[0]
let state_end = state[last]
let phase_start_ps = phase_ps[0]
echo "detune_pct = $&detune_pct"
echo "cycles = $&ncycles"
echo "state_start = $&state_start"
echo "state_end = $&state_end"
echo "phase_start_ps = $&phase_start_ps"
echo "phase_mean_ps = $&phase_mean_ps"
echo "phase_pp_ps = $&phase_pp_ps"
echo "settle_cycles = $&settle_cycles"
echo "code_preset = $&code_preset"
echo "code_final = $&code_final"
echo "code_change = $&code_change"
echo "code_dither_pp = $&code_dither_pp"
echo "offset_start_pct = $&offset_start_pct"
echo "offset_final_pct = $&offset_final_pct"
echo phase_trace_ps $&phase_ps
echo code_trace $&code_at
.endc
.end
