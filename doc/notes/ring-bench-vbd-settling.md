# Ring bench: a DAC code change took nanoseconds to settle

The first ring bench stepped band and code within one transient. After a change from code 0 to
1023 the period kept drifting by about 0.1% every 100 ps, and the bench read a DAC range of 4.1%
at band 0 where separate runs give 7.9%. All 21 DAC switches toggle at once and kick VBD, a
44-fin diode at about 2.3 uA that carries its decoupling and the DAC's gates, so it settles with a
time constant near 15 ns. The bench now runs one transient for each DAC code, from that code's
own operating point, and steps only the band within it. A band change settles within three
cycles. The VBD diode has since been made 16 times stronger, which also shortens this kick.
