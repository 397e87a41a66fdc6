# DAC bias drifted for 20 ns after the ring started

With the VBD diode at 63 fins and 2.6 uA, the ring's frequency at any code above 0 kept moving
for more than 20 ns after the operating point: at band 0, code 1023 it went from 7.111 GHz at
1.2 ns to 7.163 GHz at 23 ns at ss_hot, and at band 31, code 1023 it rose 1.2% over 12 ns at tt.
VBD fell by about 4 mV over that time. Its node carries the gates of the whole DAC (about
1.2 pF with its decoupling) behind the diode's 13 kohm, so any shift takes some 15 ns to settle.
The shift itself appears only once the ring oscillates; the DAC's gate leakage is below 0.1 nA,
and a 10 kohm filter in front of the diode only slowed it, so its mechanism is still open. Code
0 was not affected (band 0 read 8.0342 GHz alone and inside the band sweep), but the ring bench
read its code 1023 and mid-code settings up to 1% slow.

The diode now runs at 16 times the current (1008 fins, 41 uA at tt) at the same density, so the
DAC's currents are unchanged and VBD settles within about a nanosecond: at tt, band 31, code 1023
reads 5.1447 GHz at 1.2 ns and 5.1497 GHz from 3 ns on. The ring bench waits 2 ns before its first
window. The bias block draws about 40 uA more.
