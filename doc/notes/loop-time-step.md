# Loop deck: Newton stalled at a REF edge with a 3 ps step

With a maximum step of 3 ps the whole loop deck stopped at 1.49 ns with "timestep too small",
just after the first REF edge reached the pulse generator. The same deck ran through with 1 ps
and 2 ps. The loop bench now uses 2 ps, which keeps 78 points an output cycle and ran the deck
1.8 times faster than 1 ps. Raising trtol back to 7 for the XSPICE devices (`xtrtol`) did not
speed the deck up and did not cure the stall.
