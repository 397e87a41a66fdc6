* naplock bias, constant-gm reference with start-up
.subckt bias VDD VSS VBN VBI VBN3 VBP3 VBD

* constant-gm core
Np1 pgate pgate VDD VDD pmos_lvt l=40n nfin=6  $ 25 uA at about 0.4 V
Np2 VBN pgate VDD VDD pmos_lvt l=40n nfin=6  $ equal to Np1
Nn1 VBN VBN VSS VSS nmos_lvt l=40n nfin=2  $ ring tails copy it 20 times
Nn2 pgate VBN degen VSS nmos_lvt l=40n nfin=8  $ four times Nn1
Rs degen VSS {4.3k*rfac}  $ sets the reference at 25 uA

* injection sources
* Their own mirror and decoupling, so a pulse's kick stays off VBN.
Np6 VBI pgate VDD VDD pmos_lvt l=40n nfin=6  $ equal to Np2
Nn6 VBI VBI VSS VSS nmos_lvt l=40n nfin=2  $ equal to Nn1

* stage 3 tail
Np3 VBN3 pgate VDD VDD pmos_lvt l=40n nfin=5  $ 5/6 of the reference current
Nn3 VBN3 VBN3 VSS VSS nmos_lvt l=40n nfin=2  $ same as Nn1

* DAC cells
Np4 VBD pgate VDD VDD pmos_lvt l=40n nfin=1  $ about 4.7 uA
Nn4 VBD VBD VSS VSS nmos_lvt l=200n nfin=44  $ 0.11 uA a fin, two fins make the DAC's LSB

* stage 3 loads
Np5 VBP3 pgate VDD VDD pmos_lvt l=40n nfin=1  $ about 4.7 uA, 0.1 V across Rp
Rp VBP3 VSS {21k*rfac}  $ 0.1 V at 4.7 uA

* decoupling
Cbn VBN VSS {200f*cfac}
Cbi VBI VSS {200f*cfac}
Cbn3 VBN3 VSS {200f*cfac}
Cbd VBD VSS {200f*cfac}
Cbp3 VBP3 VSS {200f*cfac}

* start-up
Nsu1 kick VBN VSS VSS nmos_rvt l=40n nfin=1  $ weak, so kick stays high until VBN is near 0.4 V
Nsu2 kick VBN VDD VDD pmos_lvt l=40n nfin=1  $ lifts kick while VBN is low
Nsu3 pgate kick VSS VSS nmos_lvt l=20n nfin=1  $ pulls pgate down to start the loop

* wire
Cw_pgate pgate VSS {cwire}
Cw_degen degen VSS {cwire}
Cw_kick kick VSS {cwire}

.ends bias
