# Band reaches the ring a cycle before its code

On a hop the sequencer set the new band and asked the FTL to load the new code on the same edge,
but the FTL loads one edge later. For one reference cycle the ring ran in the new band at the old
code, about 4% slow in the logic bench's `band_hop_15_16` case, fell 75.6 ps behind and settled in
the other lock state. The band output now comes from a register that follows the sequencer's band
one cycle late, so band and code change on the same CKR edge. This applies to every band the
sequencer sets (search trials, calibration and ACQUIRE entry too), while the BAND register in
IDLE, WAIT and FAIL and the band override still reach the output directly. The calibration
testbench checks on both hops that band and code change on the same edge and that the code
loaded is the landing code plus the drift, and it fails on the old sequencer.
