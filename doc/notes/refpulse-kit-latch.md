# refpulse: kit latch stalled the operating point

The first cut retimed INJ_EN with the kit's DLLx1 latch, clocked by the buffered reference.
With it, the refpulse testbench found no operating point: gmin and source stepping both failed,
first at tt with the default solver and then at ff_cold even with KLU, and the log pointed at the
latch's internal gate nets. Without the latch the same deck converged at every corner. We
replaced the cell with a latch of our own transistors (a clocked inverter, an output inverter and
a clocked keeper), which is open while REF is low exactly as DLLx1 was. The operating point now
converges at all five corners.
