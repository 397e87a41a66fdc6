# Loop deck: the smallest kit buffer broke the operating point at ss_hot

To bring the loop bench under 30 minutes a corner on the stock ngspice build, the logic's 32
outputs were driven through HB1xp67 cells instead of BUFx2. The tt bench still locked, but at ss_hot the operating point of the first preset run failed in gmin and source
stepping, with Newton stuck on an internal node of a band bit's buffer, and the 1 ps retry
failed the same way. The deck went back to BUFx2, which finds its operating point at all five
corners. The runtime is still open: the next step is to cut the deck's cost elsewhere, or to
build the specification's two-run alternative.
