# refpulse testbench: load flops and the operating point

CKR is loaded with four kit DFFHQNx1 clock pins. Four flops whose state is undefined at time zero
left the testbench with no operating point at ss_cold and ff_cold (a single flop, or four flops
with their clock high, converged at tt). A supply ramp for the whole deck fixed convergence but
left the ring's bias far from its operating point when the first pulse arrived (VBN at 0.26 V
against 0.46 V), so INJ saw a stopped ring and its edge was 17 ps instead of 14 ps. The deck now
keeps the refpulse, ring and bias on a DC supply and powers only the load flops from a ramp that
ends at 200 ps, well before the first rising edge at 2.8 ns. The bbpd testbench has no ring, so
it ramps its single supply instead.
