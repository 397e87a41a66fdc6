# Drift run's operating point failed at tt and 125 C

The model bench's first drift run used the lock bench's tuning deck at tt with the header moved to
125 C. Its operating point failed (source stepping failed, time step too small at a band input),
and so did the loop bench's free-running deck, both with the default solver. The same free-running
deck with KLU added to the options found the operating point in about 10 s and gave 6.508 GHz at
band 13, code 512. The drift runs now use that deck with KLU, at the corner's temperature and at
each end of the range, over the same short window, so the sampler's load step within the REF
cycle cancels in the ratio.
