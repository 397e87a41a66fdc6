# FTL target aimed, SD left at its middle code

With only the FTL's target field set to the measured boundary (2 at every N), the model on the tt
parameters of the earlier final run (`build/model_cut/aim_tt`, product registers otherwise) still
failed: the relock took 54 to 59 cycles and missed the 60-cycle record at 9 of 102 returns, the
ring lost LOCK during the tracking gear's frequency steps, and in two of the four alignment cases
LOCK was lost with SD stuck at 8 and a correction of 16 ps a pulse.

Cause: at SD's middle code SMP sits 9.7 ps past boundary 2 (N = 16). The FTL balances the ring
where the boundary is at SMP, which is 9.7 ps away from the curve's stable zero, so every pulse
corrects about 10 ps. After a REF gap the injection pulls the ring onto the stable zero within a
few cycles, and the tracking gear then drags it the 10 ps back over some 50 cycles. In the
alignment cases with SMP a further 5 ps late, the balance point lies beyond what the pulses can
hold.

Fix: the host also writes SD's start code from the same characterisation, the code that puts SMP
on the boundary (0 at N = 14 and 16, 2 at N = 18 on these parameters). With it
(`build/model_cut/preset_tt`) the relock took 15 cycles, drift held LOCK both ways and the FTL
bandwidth could be measured. The bench now does this by default (`--no-preset-sd` leaves SD at 8).
