# Band hop onto a stale landing code

In the logic bench's `band_hop_15_16` case (typical set, model with the RTL), the logic calibrated
on band 15 at code 813 and measured 223 as the landing code in band 16. The ring was then made
faster by about 1.2%, and the tracking gear followed it up to code 1008, where the logic hopped to
band 16 and loaded 223. The drift had moved the right code in band 16 by the same 195 codes, to
about 418, so 223 left the ring about 1.4% slow, beyond the curve's lock range of about 1%, and it
slipped.

The fix is in the logic: a hop now loads the landing code plus the code's change since the landing
code was measured, because drift moves the code alike in neighbouring bands. The case passes with
it. A landing code that falls off the DAC at calibration is still marked invalid, although the
drift that leads to a hop would bring it back onto the DAC (band 16 needs code -29 when band 15
calibrates at code 600 in the typical set). No hop is then possible from that calibration.
