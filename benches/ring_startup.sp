ring_startup: the analog top from a 0 V supply ramp, bias settling, ring frequency and DIV ratio
.include ../build/corners/tt.inc
.include ../circuits/bias.sp
.include ../circuits/ring.sp
.include ../circuits/dac.sp
.include ../circuits/refpulse.sp
.include ../circuits/bbpd.sp
.include ../circuits/outbuf.sp
.include ../circuits/divider.sp
.include ../circuits/naplock.sp

.param band=13 code=512 n=16 ramp=20n start=0 tstop=70n
.csparam n={n}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* supply, shared by the control buffers
Vdd VDD 0 PWL(0 {start*vdd} {ramp} {vdd})
Vss VSS 0 0

* REF held low, injection off
Vsrc src VSS 0
Xr1 VSS VDD src refb INVx1_ASAP7_75t_R
Xr2 VSS VDD refb REF INVx2_ASAP7_75t_R
Xinj VSS VDD VSS INJ_EN BUFx2_ASAP7_75t_R

* SD at its mid code, PW at zero
Xsd0 VSS VDD VSS SD0 BUFx2_ASAP7_75t_R
Xsd1 VSS VDD VSS SD1 BUFx2_ASAP7_75t_R
Xsd2 VSS VDD VSS SD2 BUFx2_ASAP7_75t_R
Xsd3 VSS VDD VSS SD3 BUFx2_ASAP7_75t_R
Xsd4 VSS VDD VSS SD4 BUFx2_ASAP7_75t_R
Xsd5 VSS VDD VDD SD5 BUFx2_ASAP7_75t_R
Xpw0 VSS VDD VSS PW0 BUFx2_ASAP7_75t_R
Xpw1 VSS VDD VSS PW1 BUFx2_ASAP7_75t_R
Xpw2 VSS VDD VSS PW2 BUFx2_ASAP7_75t_R

* band, range 2, code and N, each bit a kit buffer fed from the ramping supply
Eb0 bsrc0 VSS VDD VSS {floor(band/1)-2*floor(band/2)}
Eb1 bsrc1 VSS VDD VSS {floor(band/2)-2*floor(band/4)}
Eb2 bsrc2 VSS VDD VSS {floor(band/4)-2*floor(band/8)}
Eb3 bsrc3 VSS VDD VSS {floor(band/8)-2*floor(band/16)}
Eb4 bsrc4 VSS VDD VSS {floor(band/16)-2*floor(band/32)}
Xb0 VSS VDD bsrc0 B0 BUFx2_ASAP7_75t_R
Xb1 VSS VDD bsrc1 B1 BUFx2_ASAP7_75t_R
Xb2 VSS VDD bsrc2 B2 BUFx2_ASAP7_75t_R
Xb3 VSS VDD bsrc3 B3 BUFx2_ASAP7_75t_R
Xb4 VSS VDD bsrc4 B4 BUFx2_ASAP7_75t_R
Xrange0 VSS VDD VDD R0 BUFx2_ASAP7_75t_R
Xrange1 VSS VDD VDD R1 BUFx2_ASAP7_75t_R
Xrange2 VSS VDD VSS R2 BUFx2_ASAP7_75t_R
Et0 tsrc0 VSS VDD VSS {min(max(floor(code/64)-0,0),1)}
Et1 tsrc1 VSS VDD VSS {min(max(floor(code/64)-1,0),1)}
Et2 tsrc2 VSS VDD VSS {min(max(floor(code/64)-2,0),1)}
Et3 tsrc3 VSS VDD VSS {min(max(floor(code/64)-3,0),1)}
Et4 tsrc4 VSS VDD VSS {min(max(floor(code/64)-4,0),1)}
Et5 tsrc5 VSS VDD VSS {min(max(floor(code/64)-5,0),1)}
Et6 tsrc6 VSS VDD VSS {min(max(floor(code/64)-6,0),1)}
Et7 tsrc7 VSS VDD VSS {min(max(floor(code/64)-7,0),1)}
Et8 tsrc8 VSS VDD VSS {min(max(floor(code/64)-8,0),1)}
Et9 tsrc9 VSS VDD VSS {min(max(floor(code/64)-9,0),1)}
Et10 tsrc10 VSS VDD VSS {min(max(floor(code/64)-10,0),1)}
Et11 tsrc11 VSS VDD VSS {min(max(floor(code/64)-11,0),1)}
Et12 tsrc12 VSS VDD VSS {min(max(floor(code/64)-12,0),1)}
Et13 tsrc13 VSS VDD VSS {min(max(floor(code/64)-13,0),1)}
Et14 tsrc14 VSS VDD VSS {min(max(floor(code/64)-14,0),1)}
Xt0 VSS VDD tsrc0 T0 BUFx2_ASAP7_75t_R
Xt1 VSS VDD tsrc1 T1 BUFx2_ASAP7_75t_R
Xt2 VSS VDD tsrc2 T2 BUFx2_ASAP7_75t_R
Xt3 VSS VDD tsrc3 T3 BUFx2_ASAP7_75t_R
Xt4 VSS VDD tsrc4 T4 BUFx2_ASAP7_75t_R
Xt5 VSS VDD tsrc5 T5 BUFx2_ASAP7_75t_R
Xt6 VSS VDD tsrc6 T6 BUFx2_ASAP7_75t_R
Xt7 VSS VDD tsrc7 T7 BUFx2_ASAP7_75t_R
Xt8 VSS VDD tsrc8 T8 BUFx2_ASAP7_75t_R
Xt9 VSS VDD tsrc9 T9 BUFx2_ASAP7_75t_R
Xt10 VSS VDD tsrc10 T10 BUFx2_ASAP7_75t_R
Xt11 VSS VDD tsrc11 T11 BUFx2_ASAP7_75t_R
Xt12 VSS VDD tsrc12 T12 BUFx2_ASAP7_75t_R
Xt13 VSS VDD tsrc13 T13 BUFx2_ASAP7_75t_R
Xt14 VSS VDD tsrc14 T14 BUFx2_ASAP7_75t_R
El0 lsrc0 VSS VDD VSS {floor(code/1)-2*floor(code/2)}
El1 lsrc1 VSS VDD VSS {floor(code/2)-2*floor(code/4)}
El2 lsrc2 VSS VDD VSS {floor(code/4)-2*floor(code/8)}
El3 lsrc3 VSS VDD VSS {floor(code/8)-2*floor(code/16)}
El4 lsrc4 VSS VDD VSS {floor(code/16)-2*floor(code/32)}
El5 lsrc5 VSS VDD VSS {floor(code/32)-2*floor(code/64)}
Xl0 VSS VDD lsrc0 L0 BUFx2_ASAP7_75t_R
Xl1 VSS VDD lsrc1 L1 BUFx2_ASAP7_75t_R
Xl2 VSS VDD lsrc2 L2 BUFx2_ASAP7_75t_R
Xl3 VSS VDD lsrc3 L3 BUFx2_ASAP7_75t_R
Xl4 VSS VDD lsrc4 L4 BUFx2_ASAP7_75t_R
Xl5 VSS VDD lsrc5 L5 BUFx2_ASAP7_75t_R
Ens0 nsrc0 VSS VDD VSS {floor(n/1)-2*floor(n/2)}
Ens1 nsrc1 VSS VDD VSS {floor(n/2)-2*floor(n/4)}
Ens2 nsrc2 VSS VDD VSS {floor(n/4)-2*floor(n/8)}
Ens3 nsrc3 VSS VDD VSS {floor(n/8)-2*floor(n/16)}
Ens4 nsrc4 VSS VDD VSS {floor(n/16)-2*floor(n/32)}
Xns0 VSS VDD nsrc0 NS0 BUFx2_ASAP7_75t_R
Xns1 VSS VDD nsrc1 NS1 BUFx2_ASAP7_75t_R
Xns2 VSS VDD nsrc2 NS2 BUFx2_ASAP7_75t_R
Xns3 VSS VDD nsrc3 NS3 BUFx2_ASAP7_75t_R
Xns4 VSS VDD nsrc4 NS4 BUFx2_ASAP7_75t_R

Xtop VDD VSS REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 B0 B1 B2 B3 B4 R0 R1 R2
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV naplock

* serializer and logic input loads
Cckp CKP VSS 20f
Cckn CKN VSS 20f
Xin_ckr VSS VDD CKR ckr_in INVx1_ASAP7_75t_R
Xin_div VSS VDD DIV div_in INVx1_ASAP7_75t_R
Xin_s0 VSS VDD S0 s0_in INVx1_ASAP7_75t_R
Xin_s1 VSS VDD S1 s1_in INVx1_ASAP7_75t_R
Xin_s2 VSS VDD S2 s2_in INVx1_ASAP7_75t_R

* The divider's dynamic nodes leave the operating point singular without a
* shunt, and the kit cells stall Newton at the default current tolerance.
.option rshunt=1e8 abstol=1e-10 klu

.control
set num_threads=1

* command-line overrides, e.g. ngspice -D band=0 -D code=0 -b ring_startup.sp
if $?band
  alterparam band=$band
end
if $?code
  alterparam code=$code
end
if $?n
  alterparam n=$n
end
if $?ramp
  alterparam ramp=$ramp
end
if $?tstop
  alterparam tstop=$tstop
end

* settled bias from the operating point at full supply
alterparam start=1
reset
op
let settled = v(xtop.vbn)
set final_vbn = "$&settled"
let settled = v(xtop.vbi)
set final_vbi = "$&settled"
let settled = v(xtop.vbn3)
set final_vbn3 = "$&settled"
let settled = v(xtop.vbp3)
set final_vbp3 = "$&settled"
let settled = v(xtop.vbd)
set final_vbd = "$&settled"

alterparam start=0
reset
tran 1p $&tstop 0 2p

* time to within 1% of the settled value, negative when a measure failed
let low = 0.99*$final_vbn
let high = 1.01*$final_vbn
let below = -1
let above = -1
meas tran below when v(xtop.vbn)=$&low cross=last
meas tran above when v(xtop.vbn)=$&high cross=last
let settle_ns = 1e9*max(below, above)
let end_pct = 100*(v(xtop.vbn)[length(v(xtop.vbn))-1]/$final_vbn - 1)
echo "settle_ns_vbn = $&settle_ns"
echo "end_error_pct_vbn = $&end_pct"

let low = 0.99*$final_vbi
let high = 1.01*$final_vbi
let below = -1
let above = -1
meas tran below when v(xtop.vbi)=$&low cross=last
meas tran above when v(xtop.vbi)=$&high cross=last
let settle_ns = 1e9*max(below, above)
let end_pct = 100*(v(xtop.vbi)[length(v(xtop.vbi))-1]/$final_vbi - 1)
echo "settle_ns_vbi = $&settle_ns"
echo "end_error_pct_vbi = $&end_pct"

let low = 0.99*$final_vbn3
let high = 1.01*$final_vbn3
let below = -1
let above = -1
meas tran below when v(xtop.vbn3)=$&low cross=last
meas tran above when v(xtop.vbn3)=$&high cross=last
let settle_ns = 1e9*max(below, above)
let end_pct = 100*(v(xtop.vbn3)[length(v(xtop.vbn3))-1]/$final_vbn3 - 1)
echo "settle_ns_vbn3 = $&settle_ns"
echo "end_error_pct_vbn3 = $&end_pct"

let low = 0.99*$final_vbp3
let high = 1.01*$final_vbp3
let below = -1
let above = -1
meas tran below when v(xtop.vbp3)=$&low cross=last
meas tran above when v(xtop.vbp3)=$&high cross=last
let settle_ns = 1e9*max(below, above)
let end_pct = 100*(v(xtop.vbp3)[length(v(xtop.vbp3))-1]/$final_vbp3 - 1)
echo "settle_ns_vbp3 = $&settle_ns"
echo "end_error_pct_vbp3 = $&end_pct"

let low = 0.99*$final_vbd
let high = 1.01*$final_vbd
let below = -1
let above = -1
meas tran below when v(xtop.vbd)=$&low cross=last
meas tran above when v(xtop.vbd)=$&high cross=last
let settle_ns = 1e9*max(below, above)
let end_pct = 100*(v(xtop.vbd)[length(v(xtop.vbd))-1]/$final_vbd - 1)
echo "settle_ns_vbd = $&settle_ns"
echo "end_error_pct_vbd = $&end_pct"

* ring frequency over the last 5 ns
let tail = tstop - 5n
meas tran tring_first when v(xtop.p3)=v(xtop.n3) rise=1 td=$&tail
meas tran tring_last when v(xtop.p3)=v(xtop.n3) rise=last
let cycles = 0
let k = 1
while k <= 200
  let tk = -1
  meas tran tk when v(xtop.p3)=v(xtop.n3) rise=$&k td=$&tail
  if tk < 0 or tk > tring_last - 1f
    break
  end
  let k = k + 1
end
let cycles = k - 1
let f_ghz = 1e-9*cycles/(tring_last - tring_first)

* the last DIV period in ring cycles
let half = vsupply/2
let tdiv_prev = -1
let tdiv_last = -1
let k = 1
while k <= 100
  let tk = -1
  meas tran tk when v(div)=$&half rise=$&k
  if tk < 0
    break
  end
  let tdiv_prev = tdiv_last
  let tdiv_last = tk
  let k = k + 1
end
let div_ratio = (tdiv_last - tdiv_prev)*f_ghz*1e9
echo "ring_ghz = $&f_ghz"
echo "div_period_ring_cycles = $&div_ratio"
.endc

.end
