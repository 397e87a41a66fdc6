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

* stage 3 tail, from a replica of its loads
* The tail current is whatever one load fin passes into the diode, so the loads' drop, and
* with it stage 3's swing and the DAC's share of the tuning, no longer follow PMOS strength.
Np3 VBN3 VBP3 VDD VDD pmos_lvt l=20n nfin=1  $ a sixteenth of a stage 3 load, 20 uA at tt
Nn3 VBN3 VBN3 VSS VSS nmos_lvt l=40n nfin=2  $ same as Nn1, the tail copies it 20 times

* DAC cells, a copy of the replica current
* The diode is large so that VBD settles within a nanosecond. At a sixteenth of this current,
* VBD drifted for over 20 ns after the ring started and moved the frequency by 1%.
Nn7 dacref VBN3 VSS VSS nmos_lvt l=40n nfin=1  $ half the replica current
Np7 dacref dacref VDD VDD pmos_lvt l=40n nfin=4  $ Np4 copies it four times
Np4 VBD dacref VDD VDD pmos_lvt l=40n nfin=16  $ twice the replica current, 41 uA at tt
Nn4 VBD VBD VSS VSS nmos_lvt l=200n nfin=1008  $ 0.04 uA a fin, four fins make the DAC's LSB

* stage 3 loads, gate drive held against VDD
* The loop sets VBP3 so that Npd, source on VDD, passes Nk1's current, and the follower Nf
* drives the loads' gates. VDD - VBP3 then moves only as much as the reference current does.
* The reference rises about 2.2% per 10 mV of VDD (CLM in Np2 and Nn2), so Npd is a
* high-threshold device, whose gate drive moves least for that change.
Npd sense VBP3 VDD VDD pmos_sram l=160n nfin=4  $ about 0.6 V gate drive at 12.5 uA
Nk1 sense VBN VSS VSS nmos_lvt l=40n nfin=1  $ half the reference
Nf VDD sense VBP3 VSS nmos_slvt l=20n nfin=2  $ follower, sense sits about 0.25 V above VBP3
Nk2 VBP3 VBN VSS VSS nmos_lvt l=40n nfin=1  $ follower's bias
Cs sense VDD {50f*cfac}  $ dominant pole, 70 degrees of margin or more at every corner

* decoupling
* Cs and Cbp3 go to VDD, so that above the loop's bandwidth VBP3 moves with the supply and the
* loads' gate drive stays put. Against VSS they made the gate drive follow VDD fully and peak at
* 1.3 times the step near 200 MHz.
Cbn VBN VSS {200f*cfac}
Cbi VBI VSS {200f*cfac}
Cbn3 VBN3 VSS {200f*cfac}
Cbd VBD VSS {200f*cfac}
Cbp3 VBP3 VDD {50f*cfac}  $ small, so the follower's pole stays well above the loop's crossover

* start-up
Nsu1 kick VBN VSS VSS nmos_rvt l=40n nfin=1  $ weak, so kick stays high until VBN is near 0.4 V
Nsu2 kick VBN VDD VDD pmos_lvt l=40n nfin=1  $ lifts kick while VBN is low
Nsu3 pgate kick VSS VSS nmos_lvt l=20n nfin=1  $ pulls pgate down to start the loop
Nsu4 VDD kick VBD VSS nmos_lvt l=20n nfin=2  $ follower that charges the DAC's gates while kick is high

* wire
Cw_pgate pgate VSS {cwire}
Cw_degen degen VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_dacref dacref VSS {cwire}
Cw_sense sense VSS {cwire}

.ends bias
