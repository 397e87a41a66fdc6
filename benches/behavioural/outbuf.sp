* outbuf stand-in: limiting CML to CMOS with a 100 ohm output
.subckt outbuf VDD VSS INP INN OUTP OUTN
Bp outp_drive VSS V=v(VDD,VSS)*(0.5+0.5*tanh(40*(v(INP)-v(INN))))
Bn outn_drive VSS V=v(VDD,VSS)*(0.5-0.5*tanh(40*(v(INP)-v(INN))))
Rp outp_drive OUTP 100
Rn outn_drive OUTN 100
.ends outbuf
