* naplock ring oscillator, three CML stages with MOS band capacitors
.subckt ring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3

* stage 1
R1p VDD P1 {1000*rfac}
R1n VDD N1 {1000*rfac}
Nm1p P1 P3 tail1 VSS nmos_lvt l=20n nfin=64  $ gm/Id about 17 at 225 uA, gm*R above 3
Nm1n N1 N3 tail1 VSS nmos_lvt l=20n nfin=64
Nt1 tail1 VBN VSS VSS nmos_lvt l=40n nfin=25  $ with Nr1 about 450 uA, 20 times the bias diode
Nr1 tail1 VBI rest1 VSS nmos_lvt l=40n nfin=24  $ stage 2's size; stage 2 still rests 7 to 18% lower, its tail in the knee
Nsr1 rest1 VDD VSS VSS nmos_lvt l=20n nfin=48  $ always on, as Nsr2 between pulses
* Stage 1's added current moves the phase and hardly the frequency, so it carries most of
* the lock range. It also pulls P1 and N1 down, which starves stage 2's tail for a few ps.
Ni1 tail1 VBI inject1 VSS nmos_lvt l=40n nfin=240  $ peak about 2.6 times the rest tail at ss_hot
Ns1 inject1 INJ VSS VSS nmos_lvt l=20n nfin=240  $ small drop at Ni1's current

* stage 2
R2p VDD P2 {1000*rfac}
R2n VDD N2 {1000*rfac}
Nm2p P2 P1 tail2 VSS nmos_lvt l=20n nfin=64
Nm2n N2 N1 tail2 VSS nmos_lvt l=20n nfin=64
* The pulse switches off Nr2 only, half the tail. With a fifth left, stage 2's swing
* collapsed, stage 3 stopped switching and the injected cycle tore.
Nt2 tail2 VBN VSS VSS nmos_lvt l=40n nfin=25  $ stays on through the pulse
Nr2 tail2 VBI remove2 VSS nmos_lvt l=40n nfin=24  $ half the tail, off during the pulse
Nsr2 remove2 injb VSS VSS nmos_lvt l=20n nfin=48  $ twice Nr2, small drop
Ninjb_n injb INJ VSS VSS nmos_slvt l=20n nfin=12  $ local inverter, a few ps behind INJ
Ninjb_p injb INJ VDD VDD pmos_slvt l=20n nfin=12

* stage 3
Np3p P3 VBP3 VDD VDD pmos_lvt l=20n nfin=16  $ triode, 16 times the bias replica that sets the tail
Np3n N3 VBP3 VDD VDD pmos_lvt l=20n nfin=16
Nm3p P3 P2 IDAC VSS nmos_lvt l=20n nfin=64
Nm3n N3 N2 IDAC VSS nmos_lvt l=20n nfin=64
Nt3 IDAC VBN3 VSS VSS nmos_lvt l=40n nfin=40  $ 20 times the replica diode, about 360 uA at tt
* Added current slows this stage, against the advance that stage 2's removal and stage 1's
* addition give, so the injection's mean pull stays near zero.
Ni3 IDAC VBN3 inject3 VSS nmos_lvt l=40n nfin=40  $ sets the curve's mean
Ns3 inject3 INJ VSS VSS nmos_lvt l=20n nfin=80  $ twice Ni3

* fixed load
* Gate capacitance, not ideal capacitors: the ss and ff models move the oxide capacitance
* against the 20% that rfac moves the loads, so R*C holds within a few percent over corners.
NfP1 VSS P1 VSS VSS nmos_slvt l=80n nfin=111  $ range 0 about 1.45 times faster than range 2, for ff with rfac 1.2
NfN1 VSS N1 VSS VSS nmos_slvt l=80n nfin=111
NfP2 VSS P2 VSS VSS nmos_slvt l=80n nfin=111
NfN2 VSS N2 VSS VSS nmos_slvt l=80n nfin=111
NfP3 VSS P3 VSS VSS nmos_slvt l=80n nfin=111
NfN3 VSS N3 VSS VSS nmos_slvt l=80n nfin=111

* coarse range
* The ring's R*C follows the passives only as far as the gate capacitance tracks the process, so
* with rfac against the process (1.2 at ff, 0.8 at ss) the bands alone miss 5.6 or 7.2 GHz.
* R0..R2 are a thermometer code (range 0 to 3), switched as the band bits are. Each range
* capacitor is a whole number of band bit 0's, so range r + 1 at band b carries the load of
* range r at band b + 9, 10 or 22, and the logic hops across a range end as it hops a band.
* Range 2 (R0 and R1 high) is the ring's load from before the ranges existed.
Nrsn0 range0 R0 VSS VSS nmos_lvt l=20n nfin=18  $ half the capacitor fins, holds the node at VSS against the taps
Nrsp0 range0 R0 VDD VDD pmos_lvt l=20n nfin=9  $ half the pull-down: with 1 fin the R2 capacitors were still half in 0.8 ns after R2 fell (ss_hot)
Nrc0p1 range0 P1 range0 VSS nmos_slvt l=80n nfin=36  $ 9 band steps, range 1 about 1.2 times slower than range 0
Nrc0n1 range0 N1 range0 VSS nmos_slvt l=80n nfin=36
Nrc0p2 range0 P2 range0 VSS nmos_slvt l=80n nfin=36
Nrc0n2 range0 N2 range0 VSS nmos_slvt l=80n nfin=36
Nrc0p3 range0 P3 range0 VSS nmos_slvt l=80n nfin=36
Nrc0n3 range0 N3 range0 VSS nmos_slvt l=80n nfin=36

Nrsn1 range1 R1 VSS VSS nmos_lvt l=20n nfin=20  $ half the capacitor fins
Nrsp1 range1 R1 VDD VDD pmos_lvt l=20n nfin=10
Nrc1p1 range1 P1 range1 VSS nmos_slvt l=80n nfin=40  $ 10 band steps, range 2 within 0.2% of the earlier 198-fin load at tt
Nrc1n1 range1 N1 range1 VSS nmos_slvt l=80n nfin=40
Nrc1p2 range1 P2 range1 VSS nmos_slvt l=80n nfin=40
Nrc1n2 range1 N2 range1 VSS nmos_slvt l=80n nfin=40
Nrc1p3 range1 P3 range1 VSS nmos_slvt l=80n nfin=40
Nrc1n3 range1 N3 range1 VSS nmos_slvt l=80n nfin=40

Nrsn2 range2 R2 VSS VSS nmos_lvt l=20n nfin=44  $ half the capacitor fins
Nrsp2 range2 R2 VDD VDD pmos_lvt l=20n nfin=22
Nrc2p1 range2 P1 range2 VSS nmos_slvt l=80n nfin=88  $ 22 band steps, range 3 band 31 below 5.5 GHz at ss_hot with rfac 0.8
Nrc2n1 range2 N1 range2 VSS nmos_slvt l=80n nfin=88
Nrc2p2 range2 P2 range2 VSS nmos_slvt l=80n nfin=88
Nrc2n2 range2 N2 range2 VSS nmos_slvt l=80n nfin=88
Nrc2p3 range2 P3 range2 VSS nmos_slvt l=80n nfin=88
Nrc2n3 range2 N3 range2 VSS nmos_slvt l=80n nfin=88

* band bit 0
* An inverter drives the capacitors' channel node, so B high holds it at VSS and the gates
* invert (capacitance in), and B low holds it at VDD (about a seventh left).
Nsn0 band0 B0 VSS VSS nmos_lvt l=20n nfin=2  $ pull-down scaled with the capacitors it grounds
Nsp0 band0 B0 VDD VDD pmos_lvt l=20n nfin=1  $ only holds the off state
Nb0p1 band0 P1 band0 VSS nmos_slvt l=80n nfin=4  $ 4 fins: steps of 1.0 to 1.7% over the bands
Nb0n1 band0 N1 band0 VSS nmos_slvt l=80n nfin=4
Nb0p2 band0 P2 band0 VSS nmos_slvt l=80n nfin=4
Nb0n2 band0 N2 band0 VSS nmos_slvt l=80n nfin=4
Nb0p3 band0 P3 band0 VSS nmos_slvt l=80n nfin=4
Nb0n3 band0 N3 band0 VSS nmos_slvt l=80n nfin=4

* band bit 1
Nsn1 band1 B1 VSS VSS nmos_lvt l=20n nfin=4  $ scaled with the capacitors it grounds
Nsp1 band1 B1 VDD VDD pmos_lvt l=20n nfin=1  $ only holds the off state
Nb1p1 band1 P1 band1 VSS nmos_slvt l=80n nfin=8  $ binary weight
Nb1n1 band1 N1 band1 VSS nmos_slvt l=80n nfin=8
Nb1p2 band1 P2 band1 VSS nmos_slvt l=80n nfin=8
Nb1n2 band1 N2 band1 VSS nmos_slvt l=80n nfin=8
Nb1p3 band1 P3 band1 VSS nmos_slvt l=80n nfin=8
Nb1n3 band1 N3 band1 VSS nmos_slvt l=80n nfin=8

* band bit 2
Nsn2 band2 B2 VSS VSS nmos_lvt l=20n nfin=8  $ scaled with the capacitors it grounds
Nsp2 band2 B2 VDD VDD pmos_lvt l=20n nfin=1  $ only holds the off state
Nb2p1 band2 P1 band2 VSS nmos_slvt l=80n nfin=16  $ binary weight
Nb2n1 band2 N1 band2 VSS nmos_slvt l=80n nfin=16
Nb2p2 band2 P2 band2 VSS nmos_slvt l=80n nfin=16
Nb2n2 band2 N2 band2 VSS nmos_slvt l=80n nfin=16
Nb2p3 band2 P3 band2 VSS nmos_slvt l=80n nfin=16
Nb2n3 band2 N3 band2 VSS nmos_slvt l=80n nfin=16

* band bit 3
Nsn3 band3 B3 VSS VSS nmos_lvt l=20n nfin=16  $ scaled with the capacitors it grounds
Nsp3 band3 B3 VDD VDD pmos_lvt l=20n nfin=1  $ only holds the off state
Nb3p1 band3 P1 band3 VSS nmos_slvt l=80n nfin=32  $ binary weight
Nb3n1 band3 N1 band3 VSS nmos_slvt l=80n nfin=32
Nb3p2 band3 P2 band3 VSS nmos_slvt l=80n nfin=32
Nb3n2 band3 N2 band3 VSS nmos_slvt l=80n nfin=32
Nb3p3 band3 P3 band3 VSS nmos_slvt l=80n nfin=32
Nb3n3 band3 N3 band3 VSS nmos_slvt l=80n nfin=32

* band bit 4
Nsn4 band4 B4 VSS VSS nmos_lvt l=20n nfin=32  $ scaled with the capacitors it grounds
Nsp4 band4 B4 VDD VDD pmos_lvt l=20n nfin=1  $ only holds the off state
Nb4p1 band4 P1 band4 VSS nmos_slvt l=80n nfin=64  $ binary weight
Nb4n1 band4 N1 band4 VSS nmos_slvt l=80n nfin=64
Nb4p2 band4 P2 band4 VSS nmos_slvt l=80n nfin=64
Nb4n2 band4 N2 band4 VSS nmos_slvt l=80n nfin=64
Nb4p3 band4 P3 band4 VSS nmos_slvt l=80n nfin=64
Nb4n3 band4 N3 band4 VSS nmos_slvt l=80n nfin=64

* wire
Cw_tail1 tail1 VSS {cwire}
Cw_rest1 rest1 VSS {cwire}
Cw_inject1 inject1 VSS {cwire}
Cw_tail2 tail2 VSS {cwire}
Cw_remove2 remove2 VSS {cwire}
Cw_injb injb VSS {cwire}
Cw_inject3 inject3 VSS {cwire}
Cw_band0 band0 VSS {cwire}
Cw_band1 band1 VSS {cwire}
Cw_band2 band2 VSS {cwire}
Cw_band3 band3 VSS {cwire}
Cw_band4 band4 VSS {cwire}
Cw_range0 range0 VSS {cwire}
Cw_range1 range1 VSS {cwire}
Cw_range2 range2 VSS {cwire}

.ends ring
