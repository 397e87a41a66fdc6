# No operating point of the whole top at ss_hot

The first start-up bench took the settled bias from an operating point of the whole top at full
supply. At ss_hot that operating point failed (gmin and source stepping both failed, with trouble
at the REF inverter's output). The settled values now come from an operating point of the bias
alone. Its outputs drive only gates and the VBP3 resistor, so the rest of the top does not change
them. The ramp itself starts from 0 V everywhere and needs no operating point.

The divider check at full supply met the same failure at ss_hot for some values of N, both with the
whole top (N = 14 and 15, trouble at the band drivers) and with the divider and its buffer alone
(trouble at the buffer's input). Starting guesses from the bias's operating point made it fail for
every N. When the operating point fails, the check now starts the transient from preset nodes
instead (`uic`): the bias outputs, the bias's PMOS gate and start-up node, and the buffers'
self-biased gates take their values from an operating point of the bias and one buffer alone, and
every other node starts at 0 V with the supply already up. The count then skips a further 1.5 ns.
At ss_hot this gives the same ring frequency and CKP duty as the runs whose operating point
converged (7.595 against 7.599 GHz, 47.46 against 47.45%).
