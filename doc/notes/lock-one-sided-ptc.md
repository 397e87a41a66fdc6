# Lock bench: the injection only advances the ring

On the ring with MOS-gate load and band capacitors, the phase-transfer curve at tt (N = 16,
band 12, code 512) spans about -1 to +28 ps at PW = 0 (0.18 T) and -1.7 to +42 ps at PW = 4
(0.30 T). Its minimum stays near zero whatever the width, so the pulses advance the ring at
almost every phase and retard it at none. The stable zero then sits at the bottom of the curve,
beta is 0.37 to 0.44 and the unstable zero's slope 0.4 to 0.8, the injection's own frequency
shift is 0.7 to 0.9%, and the lock range above the free-running frequency is 0.05 to 0.07%
(runs `build/lock/e_pw0`, `build/lock/e_pw4`, `build/lock/e_a3`, transistors).

We tried the injection devices' sizes with everything else fixed (PW = 0 or 3, tt, N = 16):

| Ni1/Ni2 fins | Ns1/Ns2 fins | advance (ps) | retard (ps) | beta | run |
|---|---|---|---|---|---|
| 160 | 160 | 28.4 | 1.1 | 0.37 to 0.41 | e_pw0 (PW = 0) |
| 320 | 160 | 33.5 | 0.3 | 0.17 to 0.20 | e_b (PW = 0) |
| 160 | 160 | 38.9 | 1.3 | 0.37 to 0.44 | e_a3 (PW = 3) |
| 160 | 64 | no zero | | | e_d3 (PW = 3) |

A stronger source only adds to the advance, and a narrower switch leaves no zero at all. The
same refpulse and detector on the previous ring, with ideal capacitors, gave -6.5 to +34 ps at
PW = 3 (run `build/lock/e_old`), and the first loop's blocks -13 to +22.5 ps (run
`build/lock/tt0`). Two causes add up. The pulse lowers the taps' common mode by the extra tail
current times the load, and the MOS load capacitance changes with it, which turns every pulse
into a phase advance. And the two injected stages are T/6 apart, so their second-harmonic
pulls are 120 degrees apart and add to the strength of one stage, while their mean shifts add
in full.

No size of the injection devices fixes this. It needs a change of topology or of the ring's
load, for example tap capacitance that does not follow the common mode, injection into one
stage only at twice the current, or stage 2's pulse delayed by T/6 so that the two pulls line
up.

The fix that was built is the third kind: opposite pulses in the two tails
(`ring-opposite-injection.md`).
