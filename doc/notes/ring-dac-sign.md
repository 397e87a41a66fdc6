# DAC tuning reversed at ss_hot

With the MOS capacitors in place and the stage 3 tail still a copy of the constant-gm reference,
the DAC tuned the wrong way at ss_hot: band 0 went from 8.22 GHz at code 0 to 8.46 GHz at code
1023, while tt fell by 6.6% and ff_hot by 0.2%. At ss_hot the PMOS loads of stage 3 are about 1.5
times more resistive than at tt, so extra tail current dropped stage 3's common mode to 0.33 V and
left stage 1's tail node at 0.08 V, starving the next stage. At ff_cold the loads were strong,
stage 3 barely switched and the DAC moved the frequency little.

The stage 3 tail now copies a one-fin replica of its own loads (gate VBP3) that feeds the VBN3
diode, and the DAC's VBD reference is a copy of the same current. The tail current then follows
the strength of the loads, and their drop at a given code hardly moves over corners. In the
lumped-load runs the DAC range at band 0 became 6.7% to 9.1% over the five corners, every one
slower at code 1023.
