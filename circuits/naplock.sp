* naplock analog top: bias, ring, DAC, reference pulse, detector, output buffers, divider
* Decks include the leaf blocks (or signoff supplies them) ahead of this file.

.subckt naplock VDD VSS REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 B0 B1 B2 B3 B4 R0 R1 R2
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV

* bias and oscillator core
Xbias VDD VSS VBN VBI VBN3 VBP3 VBD bias
Xring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3 ring
Xdac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ L0 L1 L2 L3 L4 L5 IDAC dac

* reference path and detector
Xref VDD VSS REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 INJ SMP CKR refpulse
Xpd VDD VSS SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2 bbpd

* serializer clock, and the divider's own buffer
Xout VDD VSS P3 N3 CKP CKN outbuf
Xdbuf VDD VSS P3 N3 DCK DCKB outbuf
Xdiv VDD VSS DCK NS0 NS1 NS2 NS3 NS4 DIV divider

* divider clock's unused phase: dummy load close to the divider's clock input
Cdckb DCKB VSS {2f*cfac}

* wire on the top's local nets
Cw_vbn VBN VSS {cwire}
Cw_vbi VBI VSS {cwire}
Cw_vbn3 VBN3 VSS {cwire}
Cw_vbp3 VBP3 VSS {cwire}
Cw_vbd VBD VSS {cwire}
Cw_idac IDAC VSS {cwire}
Cw_inj INJ VSS {cwire}
Cw_smp SMP VSS {cwire}
Cw_p1 P1 VSS {cwire}
Cw_n1 N1 VSS {cwire}
Cw_p2 P2 VSS {cwire}
Cw_n2 N2 VSS {cwire}
Cw_p3 P3 VSS {cwire}
Cw_n3 N3 VSS {cwire}
Cw_dck DCK VSS {cwire}
Cw_dckb DCKB VSS {cwire}
.ends naplock
