# Ring frequency spread 2.9x over corners

The first ring's band capacitors and fixed load were ideal capacitors, so they followed cfac, and
its stage 1 and 2 loads were ideal resistors following rfac. R and C alone moved the frequency by
2.25x from ss_hot to ff_cold, and the constant-gm bias, whose current goes as 1/R^2, widened that to
2.9x at a fixed band and code. At ff_cold the slowest setting gave 6.46 GHz, so 5.6 GHz was out of
reach.

Every capacitor on the taps is now the gate of an nmos_slvt device. In the kit's ss and ff model
cards the gate capacitance moves against the process: an 80 nm gate at 0.45 V gives 1.34 fF per 10
fins at ss_hot, 1.76 fF at tt and 2.45 fF at ff_cold, while rfac moves the loads from 1.2 to 0.8.
The product holds within a few percent, and in the ring bench the fastest and slowest corners at
band 0, code 0 now differ by 7.5% (7.59 GHz at ss_hot, 8.16 GHz at ff_hot) instead of 2.9x. The capacitors are long (80 nm) so that
the overlap part, which does not switch, is a seventh of the total, and slvt so that they stay
inverted down to the low level of the swing (the capacitance rises 8% from 0.45 to 0.65 V at
ss_cold against 20% for lvt).
