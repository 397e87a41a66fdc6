# refpulse: SD step over 1 ps at PW = 7 at ff_hot

At PW = 3 every SD step is under 1 ps at all five corners (0.93 ps at most, at ff_hot). At PW = 7
the design deck gives 1.07 ps from code 0 to 1 at ff_hot and 1.00 ps at ff_cold, against the
1 ps limit. The trim node `replica_bar` is driven from `delay2`, and with the PW varactors on
`delay1` and `delay2` that edge is slower, so the replica inverter is still turning on while the
trim load is charged and each unit costs more time.

The fix is a smaller unit, about 92 nm in place of 100 nm, which takes some 8% off every step and
off the span. It was found after the five-corner table was taken and is not made yet. Making it
means running the table again at PW = 3 and the fast corners at PW = 7, and it moves code 8 at tt
about 0.5 ps earlier, which is best settled together with the new stable zero measurement (see
the SD range note).
