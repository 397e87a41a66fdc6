* outbuf: CML to CMOS converter with AC-coupled self-biased inputs

.subckt outbuf VDD VSS INP INN OUTP OUTN

* AC coupling
C1p INP gatep {3f*cfac}  $ passes 87 % of the tap swing to the gate at 6.4 GHz
C1n INN gaten {3f*cfac}  $ as C1p

* self-biased input inverters
* Each resistor holds its gate at the inverter's own trip point, and since the
* average output follows the duty cycle, the same loop pulls the duty cycle
* toward 50 %. At full input swing the coupling corner is near 0.45 GHz (1.8 GHz
* for small signals at the trip point), and the bias settles within 2 ns.
R1p firstp gatep {600k*rfac}  $ corner against settling time, see above
R1n firstn gaten {600k*rfac}  $ as R1p
Nm1p firstp gatep VSS VSS nmos_lvt l=20n nfin=2  $ keeps the ring's tap load near 0.4 fF
Nm2p firstp gatep VDD VDD pmos_lvt l=20n nfin=2  $ equal to Nm1p, trip point near mid-rail
Nm1n firstn gaten VSS VSS nmos_lvt l=20n nfin=2  $ as Nm1p
Nm2n firstn gaten VDD VDD pmos_lvt l=20n nfin=2  $ as Nm2p

* gain stage
Nm3p secondp firstp VSS VSS nmos_lvt l=20n nfin=2  $ same ratio as the input pair, so the same trip point
Nm4p secondp firstp VDD VDD pmos_lvt l=20n nfin=2  $ as Nm3p
Nm3n secondn firstn VSS VSS nmos_lvt l=20n nfin=2  $ as Nm3p
Nm4n secondn firstn VDD VDD pmos_lvt l=20n nfin=2  $ as Nm3p

* phase cross-coupling
Nm5p secondp secondn VSS VSS nmos_lvt l=20n nfin=1  $ half the gain stage, pulls the crossings together without latching
Nm6p secondp secondn VDD VDD pmos_lvt l=20n nfin=1  $ as Nm5p
Nm5n secondn secondp VSS VSS nmos_lvt l=20n nfin=1  $ as Nm5p
Nm6n secondn secondp VDD VDD pmos_lvt l=20n nfin=1  $ as Nm5p

* predriver
Nm7p thirdp secondp VSS VSS nmos_lvt l=20n nfin=6  $ fan-out of about 3 into the driver
Nm8p thirdp secondp VDD VDD pmos_lvt l=20n nfin=6  $ as Nm7p
Nm7n thirdn secondn VSS VSS nmos_lvt l=20n nfin=6  $ as Nm7p
Nm8n thirdn secondn VDD VDD pmos_lvt l=20n nfin=6  $ as Nm7p

* output drivers
Nm9p OUTP thirdp VSS VSS nmos_lvt l=20n nfin=20  $ 20 fF in about 20 ps (20 to 80 %)
Nm10p OUTP thirdp VDD VDD pmos_lvt l=20n nfin=23  $ 3 fins over Nm9p even out rise and fall, at 20 they cost 2.5 duty points at ss_hot
Nm9n OUTN thirdn VSS VSS nmos_lvt l=20n nfin=20  $ as Nm9p
Nm10n OUTN thirdn VDD VDD pmos_lvt l=20n nfin=23  $ as Nm10p

* wire load
Cw_gatep gatep VSS {cwire}
Cw_gaten gaten VSS {cwire}
Cw_firstp firstp VSS {cwire}
Cw_firstn firstn VSS {cwire}
Cw_secondp secondp VSS {cwire}
Cw_secondn secondn VSS {cwire}
Cw_thirdp thirdp VSS {cwire}
Cw_thirdn thirdn VSS {cwire}

.ends outbuf
