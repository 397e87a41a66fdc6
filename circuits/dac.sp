* naplock fine-tuning DAC, sinks current from the stage 3 tail
.subckt dac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IOUT

* binary cells
Ncl0 cell_l0 VBD VSS VSS nmos_lvt l=200n nfin=4  $ 1 LSB, four fins at the bias diode's density
Nsl0 IOUT L0 cell_l0 VSS nmos_lvt l=20n nfin=1  $ smallest switch
Ncl1 cell_l1 VBD VSS VSS nmos_lvt l=200n nfin=8  $ 2 LSB at four fins a LSB
Nsl1 IOUT L1 cell_l1 VSS nmos_lvt l=20n nfin=1
Ncl2 cell_l2 VBD VSS VSS nmos_lvt l=200n nfin=16  $ 4 LSB at four fins a LSB
Nsl2 IOUT L2 cell_l2 VSS nmos_lvt l=20n nfin=1
Ncl3 cell_l3 VBD VSS VSS nmos_lvt l=200n nfin=32  $ 8 LSB at four fins a LSB
Nsl3 IOUT L3 cell_l3 VSS nmos_lvt l=20n nfin=1
Ncl4 cell_l4 VBD VSS VSS nmos_lvt l=200n nfin=64  $ 16 LSB at four fins a LSB
Nsl4 IOUT L4 cell_l4 VSS nmos_lvt l=20n nfin=1  $ drop under 20 mV
Ncl5 cell_l5 VBD VSS VSS nmos_lvt l=200n nfin=128  $ 32 LSB at four fins a LSB
Nsl5 IOUT L5 cell_l5 VSS nmos_lvt l=20n nfin=2  $ drop under 20 mV

* unary cells
Nct0 cell_t0 VBD VSS VSS nmos_lvt l=200n nfin=256  $ 64 LSB
Nst0 IOUT T0 cell_t0 VSS nmos_lvt l=20n nfin=4  $ 14 uA with under 20 mV drop
Nct1 cell_t1 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst1 IOUT T1 cell_t1 VSS nmos_lvt l=20n nfin=4
Nct2 cell_t2 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst2 IOUT T2 cell_t2 VSS nmos_lvt l=20n nfin=4
Nct3 cell_t3 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst3 IOUT T3 cell_t3 VSS nmos_lvt l=20n nfin=4
Nct4 cell_t4 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst4 IOUT T4 cell_t4 VSS nmos_lvt l=20n nfin=4
Nct5 cell_t5 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst5 IOUT T5 cell_t5 VSS nmos_lvt l=20n nfin=4
Nct6 cell_t6 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst6 IOUT T6 cell_t6 VSS nmos_lvt l=20n nfin=4
Nct7 cell_t7 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst7 IOUT T7 cell_t7 VSS nmos_lvt l=20n nfin=4
Nct8 cell_t8 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst8 IOUT T8 cell_t8 VSS nmos_lvt l=20n nfin=4
Nct9 cell_t9 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst9 IOUT T9 cell_t9 VSS nmos_lvt l=20n nfin=4
Nct10 cell_t10 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst10 IOUT T10 cell_t10 VSS nmos_lvt l=20n nfin=4
Nct11 cell_t11 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst11 IOUT T11 cell_t11 VSS nmos_lvt l=20n nfin=4
Nct12 cell_t12 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst12 IOUT T12 cell_t12 VSS nmos_lvt l=20n nfin=4
Nct13 cell_t13 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst13 IOUT T13 cell_t13 VSS nmos_lvt l=20n nfin=4
Nct14 cell_t14 VBD VSS VSS nmos_lvt l=200n nfin=256
Nst14 IOUT T14 cell_t14 VSS nmos_lvt l=20n nfin=4

* wire
Cw_cell_l0 cell_l0 VSS {cwire}
Cw_cell_l1 cell_l1 VSS {cwire}
Cw_cell_l2 cell_l2 VSS {cwire}
Cw_cell_l3 cell_l3 VSS {cwire}
Cw_cell_l4 cell_l4 VSS {cwire}
Cw_cell_l5 cell_l5 VSS {cwire}
Cw_cell_t0 cell_t0 VSS {cwire}
Cw_cell_t1 cell_t1 VSS {cwire}
Cw_cell_t2 cell_t2 VSS {cwire}
Cw_cell_t3 cell_t3 VSS {cwire}
Cw_cell_t4 cell_t4 VSS {cwire}
Cw_cell_t5 cell_t5 VSS {cwire}
Cw_cell_t6 cell_t6 VSS {cwire}
Cw_cell_t7 cell_t7 VSS {cwire}
Cw_cell_t8 cell_t8 VSS {cwire}
Cw_cell_t9 cell_t9 VSS {cwire}
Cw_cell_t10 cell_t10 VSS {cwire}
Cw_cell_t11 cell_t11 VSS {cwire}
Cw_cell_t12 cell_t12 VSS {cwire}
Cw_cell_t13 cell_t13 VSS {cwire}
Cw_cell_t14 cell_t14 VSS {cwire}

.ends dac
