# Behavioural ring: pulling on the moving phase skews the PTC

The first ring stand-in pulled its own instantaneous phase, `-kinj sin(2 theta(t))`, while INJ was
high. At an injection strong enough for a useful lock range the phase moves a good part of a radian
within the 39 ps pulse, and the integrated correction, worked out from the stand-in's equations,
came out lopsided. For a nominal beta of 1.0 the stable zero moved to -4.8 ps, the slope there was
only 0.63, and the peak correction was 17 ps on one side but 8 ps on the other, which cannot hold a
ring 0.5% slow. The stand-in now pulls with the phase held from before the pulse (`hold`, which
tracks the phase while INJ is low). Its phase-transfer curve is then a sine with beta = 1.40 and
peaks of 17.5 ps on both sides.
