# Loop bench: the stand-in curve puts the start code 0.65% off

The loop bench takes its start code and SD from the model fitted at the corner. At tt
(`python3 -m benches.loop_bench loop --corner tt --run build/loop/tt1`, transistors) the lock
bench's analysis of the phase-transfer sweep stopped with "the decisions come in the order
[1, 2, 3, 4, 0, 5], not around the period", so the typical curve stood in. Its injection shift
(-0.2%) set the start code to 451 on band 15, 0.22% faster than N x REF by the corner's tuning.

On transistors the ring at that code ran far faster still. Each pulse pulled CKP back by 16 ps
(`correction_ps = -16.2`), so the ring sat near the edge of its lock range: the phase moved by
more than 2 ps from cycle to cycle, `locked` read 0, the spur was -20.9 dBc and a +T/8 step moved
the settled delay by 76 ps instead of returning it. In the direction run both starts (412 and
490) raised the code, so the transistors' balance lies above 497, and ftl_direction read 0.

The fix lies in the fit. With a measured curve the injection's own shift comes in the curve's
mean, and the start code is the one at which a pulse corrects nothing. Until the sweep's
analysis runs at every corner, the loop's figures at a corner whose curve stood in say nothing
about the loop itself, and the bench prints which curve it used on stderr.
