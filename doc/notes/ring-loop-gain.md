# Ring did not oscillate with small input pairs

The first ring had 24-fin input pairs and 750 ohm loads with about 400 uA per tail. It settled at
its balanced operating point and never oscillated. At 200 uA the 24-fin pair sits at a gm/Id of
about 11, so gm*R was near 1.5, while three equal stages at 60 degrees each need at least 2. The
fix was 64-fin pairs (gm/Id about 17) and 1 kohm loads, which gives gm*R of about 3.3 and a usable
swing. The extra gate capacitance is small next to the band capacitors.
