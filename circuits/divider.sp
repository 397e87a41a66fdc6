* divider: divide-by-N (N = 14..18) as a chain of TSPC 2/3 cells

* One 2/3 cell. COUNT is high for one CK cycle out of two, or out of three
* when MOD and P are both high. MOD samples the next cell's MOD while COUNT is
* high, so it is high for exactly one CK cycle in each division. Both flops are
* TSPC with the logic folded into stage 1, and each output takes the value that
* its stage-1 gate had at the rising CK edge.
.subckt divider_cell VDD VSS CK P MODBIN COUNT COUNTB MOD MODB

* A stage-1 node that was low at the clock edge floats while CK is high, and
* inputs that change after the edge can lift it far enough to discharge the
* precharged node behind it. Each flop has a keeper, enabled by CK and by that
* precharged node, which holds the stage-1 node low for the rest of the cycle.

* count flop, COUNT <= not (COUNT or MOD and P)
Nc1 count1 COUNT VDD VDD pmos_lvt l=20n nfin=3  $ three PMOS in series charge countx in half a 13 GHz cycle
Nc2 count2 MOD count1 VDD pmos_lvt l=20n nfin=3  $ as Nc1
Nc3 count2 P count1 VDD pmos_lvt l=20n nfin=3  $ as Nc1
Nc4 countx CK count2 VDD pmos_lvt l=20n nfin=3  $ as Nc1
Nc5 countx COUNT VSS VSS nmos_lvt l=20n nfin=2  $ single device pulls down, needs less than the PMOS stack
Nc6 countx P count3 VSS nmos_lvt l=20n nfin=2  $ P next to countx, so charge left on count3 never reaches it while P is low
Nc7 count3 MOD VSS VSS nmos_lvt l=20n nfin=2  $ as Nc6
Nc8 county CK VDD VDD pmos_lvt l=20n nfin=2  $ precharge has half a cycle
Nc9 county countx count4 VSS nmos_lvt l=20n nfin=3  $ discharges county early in the high phase
Nc10 count4 CK VSS VSS nmos_lvt l=20n nfin=3  $ as Nc9
Nc11 COUNT county VDD VDD pmos_lvt l=20n nfin=3  $ drives COUNTB, own stage 1 and wire
Nc12 COUNT CK count5 VSS nmos_lvt l=20n nfin=3  $ as Nc11
Nc13 count5 county VSS VSS nmos_lvt l=20n nfin=3  $ as Nc11
Nc16 countx county countk VSS nmos_lvt l=20n nfin=1  $ keeper, weak against Nc9 and Nc10
Nc17 countk CK VSS VSS nmos_lvt l=20n nfin=1  $ as Nc16
Nc14 COUNTB COUNT VDD VDD pmos_lvt l=20n nfin=3  $ clocks both flops of the next cell
Nc15 COUNTB COUNT VSS VSS nmos_lvt l=20n nfin=3  $ as Nc14

* mod flop, MOD <= COUNT and not MODBIN
Nm1 mod1 COUNTB VDD VDD pmos_lvt l=20n nfin=3  $ three PMOS in series, as in the count flop
Nm2 mod2 MODBIN mod1 VDD pmos_lvt l=20n nfin=3  $ as Nm1
Nm3 modx CK mod2 VDD pmos_lvt l=20n nfin=3  $ as Nm1
Nm4 modx COUNTB VSS VSS nmos_lvt l=20n nfin=1  $ either input alone pulls modx low, 1 fin is enough
Nm5 modx MODBIN VSS VSS nmos_lvt l=20n nfin=1  $ as Nm4
Nm6 mody CK VDD VDD pmos_lvt l=20n nfin=2  $ as Nc8
Nm7 mody modx mod4 VSS nmos_lvt l=20n nfin=3  $ as Nc9
Nm8 mod4 CK VSS VSS nmos_lvt l=20n nfin=3  $ as Nc9
Nm9 MOD mody VDD VDD pmos_lvt l=20n nfin=3  $ drives MODB, own count flop and the extension gate
Nm10 MOD CK mod5 VSS nmos_lvt l=20n nfin=3  $ as Nm9
Nm11 mod5 mody VSS VSS nmos_lvt l=20n nfin=3  $ as Nm9
Nm14 modx mody modk VSS nmos_lvt l=20n nfin=1  $ keeper, as Nc16
Nm15 modk CK VSS VSS nmos_lvt l=20n nfin=1  $ as Nc16
Nm12 MODB MOD VDD VDD pmos_lvt l=20n nfin=2  $ one stage-1 pair in the previous cell and DIV
Nm13 MODB MOD VSS VSS nmos_lvt l=20n nfin=2  $ as Nm12

* wire load
Cw_count1 count1 VSS {cwire}
Cw_count2 count2 VSS {cwire}
Cw_count3 count3 VSS {cwire}
Cw_count4 count4 VSS {cwire}
Cw_count5 count5 VSS {cwire}
Cw_countk countk VSS {cwire}
Cw_countx countx VSS {cwire}
Cw_county county VSS {cwire}
Cw_mod1 mod1 VSS {cwire}
Cw_mod2 mod2 VSS {cwire}
Cw_mod4 mod4 VSS {cwire}
Cw_mod5 mod5 VSS {cwire}
Cw_modk modk VSS {cwire}
Cw_modx modx VSS {cwire}
Cw_mody mody VSS {cwire}

.ends divider_cell

.subckt divider VDD VSS CK NS0 NS1 NS2 NS3 NS4 DIV

* 2/3 chain
* Each cell is clocked by the inverted COUNT of the cell before it. The MOD it
* returns then changes just after that cell has sampled it and is used one
* count cycle later, so the return path is never critical.
Xcell0 VDD VSS CK NS0 modb1 count0 countb0 mod0 modb0 divider_cell
Xcell1 VDD VSS countb0 NS1 modb2 count1 countb1 mod1 modb1 divider_cell
Xcell2 VDD VSS countb1 NS2 modb3x count2 countb2 mod2 modb2 divider_cell
Xcell3 VDD VSS countb2 NS3 VSS count3 countb3 mod3 modb3 divider_cell

* range extension
* With NS4 low, cell 2 sees a MOD that is always high and ends the chain, so
* N = 8 + 4 NS2 + 2 NS1 + NS0 and NS3 must be high for N = 14 and 15.
Ne1 ns4b NS4 VDD VDD pmos_lvt l=20n nfin=1  $ static, NS4 only changes between counts
Ne2 ns4b NS4 VSS VSS nmos_lvt l=20n nfin=1  $ as Ne1
Ne3 ext1 ns4b VDD VDD pmos_lvt l=20n nfin=2  $ series pair of the NOR, twice the NMOS
Ne4 modb3x mod3 ext1 VDD pmos_lvt l=20n nfin=2  $ as Ne3
Ne5 modb3x ns4b VSS VSS nmos_lvt l=20n nfin=1  $ cell 3 runs below 1/8 of CK, 1 fin is enough
Ne6 modb3x mod3 VSS VSS nmos_lvt l=20n nfin=1  $ as Ne5

* output
* DIV is MOD of cell 2, one pulse of at least four CK cycles per division.
Nd1 DIV modb2 VDD VDD pmos_lvt l=20n nfin=2  $ one INVx1 and wire
Nd2 DIV modb2 VSS VSS nmos_lvt l=20n nfin=2  $ as Nd1

* wire load
Cw_count0 count0 VSS {cwire}
Cw_count1 count1 VSS {cwire}
Cw_count2 count2 VSS {cwire}
Cw_count3 count3 VSS {cwire}
Cw_countb0 countb0 VSS {cwire}
Cw_countb1 countb1 VSS {cwire}
Cw_countb2 countb2 VSS {cwire}
Cw_countb3 countb3 VSS {cwire}
Cw_mod0 mod0 VSS {cwire}
Cw_mod1 mod1 VSS {cwire}
Cw_mod2 mod2 VSS {cwire}
Cw_mod3 mod3 VSS {cwire}
Cw_modb0 modb0 VSS {cwire}
Cw_modb1 modb1 VSS {cwire}
Cw_modb2 modb2 VSS {cwire}
Cw_modb3 modb3 VSS {cwire}
Cw_modb3x modb3x VSS {cwire}
Cw_ns4b ns4b VSS {cwire}
Cw_ext1 ext1 VSS {cwire}

.ends divider
