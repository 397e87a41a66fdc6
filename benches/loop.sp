naplock whole loop on transistors, the logic in d_cosim
* Runs in a folder holding header.inc (corner), kit.inc (kit cells), blocks.inc (leaf blocks),
* top.inc (the analog top), cosim.inc, naplock_cosim.vvp (the logic with its presets), drivers.inc
* and run.inc (REF edges, start state, stop time). benches/loop_bench.py writes them; `make loop` runs one.
* The vvp is benches/loop_cosim.sv around the logic, with its register writes in loop_schedule.svh.

.include header.inc
.include kit.inc
.include blocks.inc
.include top.inc
.include cosim.inc
.csparam half={vdd/2}

* supplies, the IP alone on VDD
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}

* REF through kit inverters from a source with 20 ps edges (SRC in run.inc)
Xref1 0 VDDL SRC REFB INVx1_ASAP7_75t_R
Xref2 0 VDDL REFB REF INVx2_ASAP7_75t_R

* logic, held in reset for 0.3 ns
Vrst RST_N 0 PWL(0 0 0.3n 0 0.32n {vdd})
Xlogic VDDL 0 RST_N CKR DIV S0 S1 S2 INJ_EN_L SD0_L SD1_L SD2_L SD3_L SD4_L SD5_L PW0_L PW1_L PW2_L
+ B0_L B1_L B2_L B3_L B4_L R0_L R1_L R2_L T0_L T1_L T2_L T3_L T4_L T5_L T6_L T7_L T8_L T9_L T10_L T11_L T12_L
+ T13_L T14_L L0_L L1_L L2_L L3_L L4_L L5_L NS0_L NS1_L NS2_L NS3_L NS4_L LOCK naplock_logic_cosim

* INJ_EN through a kit buffer, since the logic drops pulses with it
Xb_INJ_EN 0 VDDL INJ_EN_L INJ_EN BUFx2_ASAP7_75t_R

* DAC code and SD: kit buffers where the logic moves them in the run, a buffer's output
* resistance where it holds them (drivers.inc)
.include drivers.inc

* Band, range, NSEL and PW hold still through every run, so each is driven through a kit buffer's
* output resistance instead of the cell (BUFx2 at tt: 1.4k pulling up, 1.0k down).
Rb_B0 B0_L B0 {1.2k*rfac}
Rb_B1 B1_L B1 {1.2k*rfac}
Rb_B2 B2_L B2 {1.2k*rfac}
Rb_B3 B3_L B3 {1.2k*rfac}
Rb_B4 B4_L B4 {1.2k*rfac}
Rb_R0 R0_L R0 {1.2k*rfac}
Rb_R1 R1_L R1 {1.2k*rfac}
Rb_R2 R2_L R2 {1.2k*rfac}
Rb_NS0 NS0_L NS0 {1.2k*rfac}
Rb_NS1 NS1_L NS1 {1.2k*rfac}
Rb_NS2 NS2_L NS2 {1.2k*rfac}
Rb_NS3 NS3_L NS3 {1.2k*rfac}
Rb_NS4 NS4_L NS4 {1.2k*rfac}
Rb_PW0 PW0_L PW0 {1.2k*rfac}
Rb_PW1 PW1_L PW1 {1.2k*rfac}
Rb_PW2 PW2_L PW2 {1.2k*rfac}

* logic inputs, a kit inverter each for a flop's pin
Xin_CKR 0 VDDL CKR CKR_in INVx1_ASAP7_75t_R
Xin_DIV 0 VDDL DIV DIV_in INVx1_ASAP7_75t_R
Xin_S0 0 VDDL S0 S0_in INVx1_ASAP7_75t_R
Xin_S1 0 VDDL S1 S1_in INVx1_ASAP7_75t_R
Xin_S2 0 VDDL S2 S2_in INVx1_ASAP7_75t_R

* analog top, serializer load on CKP and CKN
Xtop VDD 0 REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 B0 B1 B2 B3 B4 R0 R1 R2
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5
+ NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f

* The kit cells' nodes stall Newton at the default abstol, and the divider's dynamic nodes
* leave the operating point singular without a shunt. With the default solver the time step
* collapsed between REF edges at tt (2 ps and 1 ps alike); KLU runs through.
.option klu rshunt=1e8 abstol=1e-10
.include run.inc

.control
run
wrdata loop.txt v(REF) v(CKP) v(CKN) i(VDD) v(xtop.VBN) v(xtop.P1)-v(xtop.N1) v(xtop.INJ)
wrdata samples.txt v(CKR) v(S0) v(S1) v(S2) v(LOCK)
let code = 64*((v(T0) gt half) + (v(T1) gt half) + (v(T2) gt half) + (v(T3) gt half) + (v(T4) gt half) + (v(T5) gt half) + (v(T6) gt half) + (v(T7) gt half) + (v(T8) gt half) + (v(T9) gt half) + (v(T10) gt half) + (v(T11) gt half) + (v(T12) gt half) + (v(T13) gt half) + (v(T14) gt half)) + (v(L0) gt half) + 2*(v(L1) gt half) + 4*(v(L2) gt half) + 8*(v(L3) gt half) + 16*(v(L4) gt half) + 32*(v(L5) gt half)
let sd = (v(SD0) gt half) + 2*(v(SD1) gt half) + 4*(v(SD2) gt half) + 8*(v(SD3) gt half) + 16*(v(SD4) gt half) + 32*(v(SD5) gt half)
wrdata code.txt code sd
.endc
.end
