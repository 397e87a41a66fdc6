# Second hop lands off by the band's own step

In the model bench's drift case (typical set, calibrated at 125 C, cooled to -40 C and heated back
to 147 C), the second hop each way loads a code near 512 in the new band: 511 in band 16 where the
ring needs about 395, and 512 in band 15 on the way back where it needs about 610. The typical set
has a band step 1% larger at the carry into band 16, and the landing for the second hop is
estimated from the code step of the first, so it misses by that 1% (about 140 codes). The ring then
runs 0.8% off, and the pulse corrects 19 to 30 ps a cycle, at the edge of the curve's 25 ps peak.

With the alignment loop off (TRIM = 0x0008) the ring holds through it and LOCK stays high (largest
phase step 5.4 ps). With the alignment loop on, the first dropped pulse after the hop leaves the
ring 20 ps behind, the next pulse can't make up 40 ps, the ring slips to the other lock state, and
LOCK drops for about 200 cycles (`model-align-drop-slip.md`), each way.

Fix, in the logic: measure the landing codes of the bands two away during calibration, or after a
hop let the acquisition gear correct the estimate before the next hop can fire, and hold the
alignment loop's drops for a few hundred cycles after a hop. A real ring's band steps differ by its
capacitors' mismatch and by the carries, so an estimate from one step can't be trusted to 0.8%.
