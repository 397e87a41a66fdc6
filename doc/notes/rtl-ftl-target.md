# FTL target boundary reset to 0 while SMP sits on boundary 2

The model bench fitted at tt (blocks on transistors, RTL in the loop) put SMP 2.67 ps past tap
boundary 2 with the ring on the curve's stable zero. The ss_cold fit also gave boundary 2, and
ff_cold gave boundary 5, the same boundary modulo 3. The FTL register reset with its target field
at 0, so the tracking gear judged early and late against the wrong boundary and pushed the ring
off the stable zero. With the product's registers the tt model did not relock within 60 cycles
after a pause, lost LOCK and band during the FTL's frequency steps, and changed band 24 times in
the drift from -40 C to 125 C.

The FTL register now resets to 0x0414 (target 2) in the logic, the register file and the d_cosim
wrapper's default. The testbenches that relied on target 0 were moved to target 2, and the
behavioural ring in the testbenches now locks on boundaries 2 and 5. The typical parameter set of
the logic bench put SMP on boundary 0 (lock phase 0), so it has to move to a lock phase of 2/6 to
describe the same chip, and with it every logic-bench case passes.

This held for the first ring only. With the opposite-pulse ring the stable zero moved, and the
reset went back to 0x0014 (target 0) in the logic, the register file and the d_cosim wrapper. The
alignment loop now trims SD so that the target boundary meets the stable zero, and the target
field only has to name the nearest boundary.
