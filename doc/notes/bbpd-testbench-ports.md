# bbpd testbench: refpulse ports

`benches/bbpd_tb.sp` instantiated refpulse with 12 nodes after the block had grown to 14 ports
(SD and PW), so ngspice refused the deck and the figures in the bbpd design note could not be
repeated. The testbench now gives refpulse its 16 ports, with SD at its mid code 32 (SD5 high
through its own kit buffer, the other bits and PW low). The sextant and resolution runs do not
depend on SD, since SMP only has to arrive once a cycle.

With the SMP path as committed, `cd benches && ngspice -b bbpd_tb.sp` at tt gives 0 wrong codes in
18 samples, 1 mV resolved, 30.1 ps from SMP to `hold` at 1 mV (29.4 ps before) and 0.40 fF of tap
load while sampling (transistors, run in `build/x/bbpd_tb/`).
