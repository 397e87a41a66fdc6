# Band hop puts the new band on the ring one cycle before its code

In the logic bench's `band_hop_15_16` case (typical set, model with the RTL) the hop drives band 16
on one CKR edge and the new code (391 in place of 1008) on the next, because the sequencer sets
both together and the FTL loads the code one edge later. For that one reference cycle the ring
runs in band 16 at the old code, about 4% slow, and falls 75 ps behind. The next pulse cannot pull
that back, and the ring settles in the other lock state, half a period away, with LOCK high
throughout. The model bench's drift case shows the same on a hop down (29 ps in one cycle).

Fix, in the logic: the band output now follows the sequencer's band a cycle late, so the band
and the code that the FTL loads reach the ring on the same CKR edge (`rtl-hop-band-latency.md`).
The case passes since.
