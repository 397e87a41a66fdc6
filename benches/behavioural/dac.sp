* dac stand-in: 10-bit current sink, 15 unary MSB cells of 64 LSBs and 6 binary LSBs
.subckt dac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IOUT
+ ilsb=50n

* unary and binary weights, read as a share of VDD so the edges stay smooth
Bunary unary VSS V=(v(T0)+v(T1)+v(T2)+v(T3)+v(T4)+v(T5)+v(T6)+v(T7)
+ +v(T8)+v(T9)+v(T10)+v(T11)+v(T12)+v(T13)+v(T14))/v(VDD,VSS)
Bbinary binary VSS V=(v(L0)+2*v(L1)+4*v(L2)+8*v(L3)+16*v(L4)+32*v(L5))/v(VDD,VSS)
Bout IOUT VSS I=ilsb*(64*v(unary)+v(binary))
.ends dac
