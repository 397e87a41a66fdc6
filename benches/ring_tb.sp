ring_tb: free-running frequency of bias, ring and DAC (every band at both code ends: ngspice -b -D sweep ring_tb.sp)
.include ../build/corners/tt.inc
.include ../circuits/bias.sp
.include ../circuits/ring.sp
.include ../circuits/dac.sp

.param band=16 code=512

* supply
Vdd VDD 0 {vdd}
Vss VSS 0 0

* blocks
Xbias VDD VSS VBN VBI VBN3 VBP3 VBD bias
Xring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3 ring
Xdac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IDAC dac

* injection held off
Vref ref VSS 0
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
* The shunt lets the operating point converge with the MOS band capacitors
* at ss_cold.
.option abstol=1e-10 rshunt=1e8

* unbalance the ring so it starts at once
.ic v(P1)=0.6 v(N1)=0.4

.control
set num_threads=1

* point under test, or every band at both code ends with -D sweep
set bands = ( 16 )
set codes = ( 512 )
if $?band
  set bands = ( $band )
end
if $?code
  set codes = ( $code )
end
if $?sweep
  set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
  set codes = ( 0 1023 )
end

foreach b $bands
  foreach c $codes
    alterparam band = $b
    alterparam code = $c
    reset
    tran 1p 3n 0 1p

    * rising crossings of P1 over N1 after 1 ns
    let diff = v(p1) - v(n1)
    let first = -1
    let second = -1
    let last = -1
    meas tran first when diff=0 rise=1 td=1n
    meas tran second when diff=0 rise=2 td=1n
    meas tran last when diff=0 rise=last td=1n
    meas tran p1max max v(p1) from=2n to=3n
    meas tran p1min min v(p1) from=2n to=3n
    meas tran p3max max v(p3) from=2n to=3n
    meas tran p3min min v(p3) from=2n to=3n
    meas tran supply avg i(vdd) from=2n to=3n

    * a stopped ring leaves the crossings unset
    let periods = 0
    if first gt 0 & second gt first & last gt second
      let periods = floor((last - first)/(second - first) + 0.5)
    end
    if periods gt 2
      let fghz = periods/(last - first)/1e9
      let swing1 = (p1max - p1min)*1e3
      let swing3 = (p3max - p3min)*1e3
      let supplyua = -supply*1e6
      echo "f_ghz_b{$b}_c{$c} = $&fghz"
      echo "swing_p1_mv_b{$b}_c{$c} = $&swing1"
      echo "swing_p3_mv_b{$b}_c{$c} = $&swing3"
      echo "supply_ua_b{$b}_c{$c} = $&supplyua"
    else
      echo "f_ghz_b{$b}_c{$c} = nan"
    end
  end
end
.endc

.end
