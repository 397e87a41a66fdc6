# Kit cells: the schematic view collapsed the time step

The loop deck spends its time evaluating devices, and the kit cells' extracted views (the logic's
42 output buffers, the REF and input-load inverters, the detector's retiming flops) doubled its
cost, so for part of this work the benches took the kit's cells from its schematic netlists
(the .cdl, renamed to the extracted view's port order). With the new ring, detector and refpulse
in place, the whole top then stopped at REF edges with "timestep too small" (2.5e-24 s) at 2 ps
and often at 1 ps as well: the loop at tt, ff_cold and ff_hot, and the free-running top at
ff_cold 23 ps after the first REF edge, the trouble node each time a kit cell's net (B0, the
buffer's inner node, REFB). The default solver, gear, reltol down to 2e-4, gmin, vntol, a series
resistor on REF's source, a 40 ps REF edge, wider XSPICE bridge delays and a wire capacitance on
every inner net of the schematic cells all failed the same way. The extracted cells ran the same
ff_cold deck through, and ten loop cycles at ff_cold at 2 ps.

So the benches take the extracted cells again (`tools/kit_cells.py`), and the loop deck keeps
KLU. The price is the loop's rate, about half of what the schematic cells gave
(`doc/sim_rates.rst`).
