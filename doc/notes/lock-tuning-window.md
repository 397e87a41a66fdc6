# Tuning run: each setting counted over its own settled stretch

The tuning run steps band and code through kit buffers, one setting a REF cycle, and counted
each setting's ring edges over the whole REF cycle. The switch came 0.3 ns before the REF edge,
so the last 0.3 ns of each count belonged to the next setting, and a band or code step takes
about 1.3 ns to settle (at tt the period went from 151.3 to 158.6 ps and then back to 157.7 ps
over that time). The local fit at band 14 then put 6.4 GHz at code 619, where the phase sweep's
free-running stretch ran at 155.59 ps, 0.42% fast. In the loop this showed as the FTL direction
runs: the run meant to start 0.3% slow started 0.1% fast, both runs read early, and both raised
the code.

Now the switch comes 1 ns before the REF edge, and each setting is counted from 1.2 ns after its
switch until the next switch, which leaves 8 to 10 ring periods a setting.
