# Cold start over the 3 us row when the band search lands one band off

With the typical set first placing 6.4 GHz at code 600 of band 15, only 0.6% from the middle code,
the band search's 32-cycle window (3% resolution) picked band 14. The fine measurement then found
the code off the DAC and moved to band 15 for a second fine pass of 172 cycles, and LOCK came at
3.01 us against the 3 us row (model with the RTL, N = 16). The start-up wait (200 cycles) and the
two landing-code measurements (344 cycles) take most of the time.

The typical set now puts 6.4 GHz at code 850, where the search picks band 15, and the cold start
at N = 16 took 2.46 us with the same RTL. A search that lands one band off is still possible at
any corner where the target sits near a band's middle code, so the model bench takes the worst
over N = 14..18 and both start states. The logic can make room by measuring the landing codes
after LOCK, in track, or by shortening the wait to the measured start-up time (43 ns at tt and
51 ns at ss_cold against 200 cycles, 500 ns).

After the logic's band search and fine measurement changed, the set with 6.4 GHz at code 600
locked within 2.52 us in every cold start of the logic bench (four start phases at N = 16, and
N = 14 and 18), so the miss is closed for that case.
