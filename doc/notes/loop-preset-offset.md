# Loop: presets from the free-running ring miss the frequency under injection

The loop bench chooses its preset band and code from the ring running free with injection off,
then starts the loop with injection on. In lock the output edges show a pattern that repeats
every reference cycle: a step of about 4 ps at the injection, then a slope of about +1.5 ps an
output cycle for six cycles and -0.6 ps for seven more (tt, N = 16). The ring's period therefore
changes inside the reference cycle, which points at the injection sources, whose gates share VBN
with the tails of stages 1 and 2: each pulse kicks VBN, and the tails recover over several output
cycles. The mean frequency under injection then differs from the free-running one by 0.3% at tt
and by more than the lock range at ss_hot, where the loop does not lock. Moving the frequency
window of the preset search later changed the tt spur from -22 to -16 dBc without helping
ss_hot, so the window was kept early. The fix is not made yet: the injection sources need a bias
of their own, and the loop should start from the codes of the settled FTL.
