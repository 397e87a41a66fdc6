* naplock ring oscillator, three CML stages with band capacitors
.subckt ring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 P1 N1 P2 N2 P3 N3

* stage 1
R1p VDD P1 {1000*rfac}
R1n VDD N1 {1000*rfac}
Nm1p P1 P3 tail1 VSS nmos_lvt l=20n nfin=64  $ gm/Id about 17 at 225 uA, gm*R above 3
Nm1n N1 N3 tail1 VSS nmos_lvt l=20n nfin=64  $ as Nm1p
Nt1 tail1 VBN VSS VSS nmos_lvt l=40n nfin=40  $ 20 times the bias diode, 450 uA
Ni1 tail1 VBI inject1 VSS nmos_lvt l=40n nfin=160  $ peaks at twice the tail during a 39 ps pulse
Ns1 inject1 INJ VSS VSS nmos_lvt l=20n nfin=160  $ as wide as Ni1 to keep its drop small

* stage 2
R2p VDD P2 {1000*rfac}
R2n VDD N2 {1000*rfac}
Nm2p P2 P1 tail2 VSS nmos_lvt l=20n nfin=64  $ as stage 1
Nm2n N2 N1 tail2 VSS nmos_lvt l=20n nfin=64  $ as stage 1
Nt2 tail2 VBN VSS VSS nmos_lvt l=40n nfin=40  $ as stage 1
Ni2 tail2 VBI inject2 VSS nmos_lvt l=40n nfin=160  $ as stage 1
Ns2 inject2 INJ VSS VSS nmos_lvt l=20n nfin=160  $ as stage 1

* stage 3
Np3p P3 VBP3 VDD VDD pmos_lvt l=20n nfin=16  $ triode at VBP3 = 0.1 V, 700 to 1000 ohm over the code
Np3n N3 VBP3 VDD VDD pmos_lvt l=20n nfin=16  $ as Np3p
Nm3p P3 P2 IDAC VSS nmos_lvt l=20n nfin=64  $ as stage 1
Nm3n N3 N2 IDAC VSS nmos_lvt l=20n nfin=64  $ as stage 1
Nt3 IDAC VBN3 VSS VSS nmos_lvt l=40n nfin=40  $ 370 uA at code 0, the DAC adds up to 180 uA

* fixed load
* Sets the fastest band near 12 GHz and 6.4 GHz near mid code on band 13.
Cfp1 P1 VSS {21.5f*cfac}
Cfn1 N1 VSS {21.5f*cfac}
Cfp2 P2 VSS {21.5f*cfac}
Cfn2 N2 VSS {21.5f*cfac}
Cfp3 P3 VSS {21.5f*cfac}
Cfn3 N3 VSS {21.5f*cfac}

* band bit 0
Cb0p1 P1 band0_p1 {2.2f*cfac}
Nb0p1 band0_p1 B0 VSS VSS nmos_lvt l=20n nfin=4  $ Ron 1.3k, a fifth of the 2.2f reactance at 12 GHz
Cb0n1 N1 band0_n1 {2.2f*cfac}
Nb0n1 band0_n1 B0 VSS VSS nmos_lvt l=20n nfin=4
Cb0p2 P2 band0_p2 {2.2f*cfac}
Nb0p2 band0_p2 B0 VSS VSS nmos_lvt l=20n nfin=4
Cb0n2 N2 band0_n2 {2.2f*cfac}
Nb0n2 band0_n2 B0 VSS VSS nmos_lvt l=20n nfin=4
Cb0p3 P3 band0_p3 {2.2f*cfac}
Nb0p3 band0_p3 B0 VSS VSS nmos_lvt l=20n nfin=4
Cb0n3 N3 band0_n3 {2.2f*cfac}
Nb0n3 band0_n3 B0 VSS VSS nmos_lvt l=20n nfin=4

* band bit 1
Cb1p1 P1 band1_p1 {4.4f*cfac}
Nb1p1 band1_p1 B1 VSS VSS nmos_lvt l=20n nfin=8  $ Ron scaled with its cap
Cb1n1 N1 band1_n1 {4.4f*cfac}
Nb1n1 band1_n1 B1 VSS VSS nmos_lvt l=20n nfin=8
Cb1p2 P2 band1_p2 {4.4f*cfac}
Nb1p2 band1_p2 B1 VSS VSS nmos_lvt l=20n nfin=8
Cb1n2 N2 band1_n2 {4.4f*cfac}
Nb1n2 band1_n2 B1 VSS VSS nmos_lvt l=20n nfin=8
Cb1p3 P3 band1_p3 {4.4f*cfac}
Nb1p3 band1_p3 B1 VSS VSS nmos_lvt l=20n nfin=8
Cb1n3 N3 band1_n3 {4.4f*cfac}
Nb1n3 band1_n3 B1 VSS VSS nmos_lvt l=20n nfin=8

* band bit 2
Cb2p1 P1 band2_p1 {8.8f*cfac}
Nb2p1 band2_p1 B2 VSS VSS nmos_lvt l=20n nfin=16  $ Ron scaled with its cap
Cb2n1 N1 band2_n1 {8.8f*cfac}
Nb2n1 band2_n1 B2 VSS VSS nmos_lvt l=20n nfin=16
Cb2p2 P2 band2_p2 {8.8f*cfac}
Nb2p2 band2_p2 B2 VSS VSS nmos_lvt l=20n nfin=16
Cb2n2 N2 band2_n2 {8.8f*cfac}
Nb2n2 band2_n2 B2 VSS VSS nmos_lvt l=20n nfin=16
Cb2p3 P3 band2_p3 {8.8f*cfac}
Nb2p3 band2_p3 B2 VSS VSS nmos_lvt l=20n nfin=16
Cb2n3 N3 band2_n3 {8.8f*cfac}
Nb2n3 band2_n3 B2 VSS VSS nmos_lvt l=20n nfin=16

* band bit 3
Cb3p1 P1 band3_p1 {17.6f*cfac}
Nb3p1 band3_p1 B3 VSS VSS nmos_lvt l=20n nfin=32  $ Ron scaled with its cap
Cb3n1 N1 band3_n1 {17.6f*cfac}
Nb3n1 band3_n1 B3 VSS VSS nmos_lvt l=20n nfin=32
Cb3p2 P2 band3_p2 {17.6f*cfac}
Nb3p2 band3_p2 B3 VSS VSS nmos_lvt l=20n nfin=32
Cb3n2 N2 band3_n2 {17.6f*cfac}
Nb3n2 band3_n2 B3 VSS VSS nmos_lvt l=20n nfin=32
Cb3p3 P3 band3_p3 {17.6f*cfac}
Nb3p3 band3_p3 B3 VSS VSS nmos_lvt l=20n nfin=32
Cb3n3 N3 band3_n3 {17.6f*cfac}
Nb3n3 band3_n3 B3 VSS VSS nmos_lvt l=20n nfin=32

* band bit 4
Cb4p1 P1 band4_p1 {35.2f*cfac}
Nb4p1 band4_p1 B4 VSS VSS nmos_lvt l=20n nfin=64  $ Ron 83 ohm against 35f
Cb4n1 N1 band4_n1 {35.2f*cfac}
Nb4n1 band4_n1 B4 VSS VSS nmos_lvt l=20n nfin=64
Cb4p2 P2 band4_p2 {35.2f*cfac}
Nb4p2 band4_p2 B4 VSS VSS nmos_lvt l=20n nfin=64
Cb4n2 N2 band4_n2 {35.2f*cfac}
Nb4n2 band4_n2 B4 VSS VSS nmos_lvt l=20n nfin=64
Cb4p3 P3 band4_p3 {35.2f*cfac}
Nb4p3 band4_p3 B4 VSS VSS nmos_lvt l=20n nfin=64
Cb4n3 N3 band4_n3 {35.2f*cfac}
Nb4n3 band4_n3 B4 VSS VSS nmos_lvt l=20n nfin=64

* wire
Cw_tail1 tail1 VSS {cwire}
Cw_inject1 inject1 VSS {cwire}
Cw_tail2 tail2 VSS {cwire}
Cw_inject2 inject2 VSS {cwire}
Cw_band0_p1 band0_p1 VSS {cwire}
Cw_band0_n1 band0_n1 VSS {cwire}
Cw_band0_p2 band0_p2 VSS {cwire}
Cw_band0_n2 band0_n2 VSS {cwire}
Cw_band0_p3 band0_p3 VSS {cwire}
Cw_band0_n3 band0_n3 VSS {cwire}
Cw_band1_p1 band1_p1 VSS {cwire}
Cw_band1_n1 band1_n1 VSS {cwire}
Cw_band1_p2 band1_p2 VSS {cwire}
Cw_band1_n2 band1_n2 VSS {cwire}
Cw_band1_p3 band1_p3 VSS {cwire}
Cw_band1_n3 band1_n3 VSS {cwire}
Cw_band2_p1 band2_p1 VSS {cwire}
Cw_band2_n1 band2_n1 VSS {cwire}
Cw_band2_p2 band2_p2 VSS {cwire}
Cw_band2_n2 band2_n2 VSS {cwire}
Cw_band2_p3 band2_p3 VSS {cwire}
Cw_band2_n3 band2_n3 VSS {cwire}
Cw_band3_p1 band3_p1 VSS {cwire}
Cw_band3_n1 band3_n1 VSS {cwire}
Cw_band3_p2 band3_p2 VSS {cwire}
Cw_band3_n2 band3_n2 VSS {cwire}
Cw_band3_p3 band3_p3 VSS {cwire}
Cw_band3_n3 band3_n3 VSS {cwire}
Cw_band4_p1 band4_p1 VSS {cwire}
Cw_band4_n1 band4_n1 VSS {cwire}
Cw_band4_p2 band4_p2 VSS {cwire}
Cw_band4_n2 band4_n2 VSS {cwire}
Cw_band4_p3 band4_p3 VSS {cwire}
Cw_band4_n3 band4_n3 VSS {cwire}

.ends ring
