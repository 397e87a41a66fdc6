# Bias start-up released too early

The first start-up inverter used a 2-fin lvt NMOS on VBN, so it switched off the start-up device
when VBN was only about 0.25 V. The core then crept up from a low-current state, charging its
decoupling capacitors with little current, and VBN took about 17 ns to come within 1%. The inverter
now has a 1-fin rvt NMOS and a stronger lvt PMOS, so it releases near 0.4 V. VBN now settles in
about 11 ns after a 100 ps or 1 ns supply ramp, and the inverter output sits at 4 mV in operation.
