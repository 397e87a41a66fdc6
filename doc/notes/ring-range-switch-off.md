# A range capacitor left slowly

The first range switches copied the band bits: a pull-down of half the capacitor fins and a
one-fin PMOS that only holds the off state. In the ring bench at ss_hot with rfac and cfac 0.8,
band 0 of range 2, measured 0.8 ns after R2 fell, read 8.587 GHz where the load it shares (range 0,
band 19) read 9.848 GHz, 12.8% slow: about half of R2's 88 fins a tap were still in. Band 0 of range
3, measured 0.65 ns after its five band bits fell, read 3% slow in the same run. The one-fin PMOS
charges the node under six large gates, and at ss_hot it is weakest.

A range turns off during the range search (range 2 to 1) and on a hop down across a range end,
where the ring would run up to a range slow for several nanoseconds, well past the lock range. We
gave each range switch a PMOS of half its pull-down (9, 10 and 22 fins).

The band bits keep their one-fin PMOS. Their largest bit is 64 fins, and the bench gives a band
step that turns bits off 0.4 to 0.65 ns.
