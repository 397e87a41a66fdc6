# bbpd testbench: refpulse ports

`benches/bbpd_tb.sp` instantiated refpulse with 12 nodes after the block had grown to 14 ports
(SD and PW), so ngspice refused the deck and the figures in the bbpd design note could not be
repeated. The testbench now gives refpulse its 16 ports, with SD at its mid code 32 (SD5 high
through its own kit buffer, the other bits and PW low). The sextant and resolution runs do not
depend on SD, since SMP only has to arrive once a cycle.
