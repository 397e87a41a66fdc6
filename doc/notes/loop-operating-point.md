# Loop deck: no operating point with the divider in place

The first loop and tuning decks stopped before the transient with "Transient op failed, timestep
too small", after gmin and source stepping had both failed. Each block found its operating point
alone except the divider: its TSPC stages hold dynamic nodes that no device drives in the DC
state, so the matrix is singular there. The decks now set `.option rshunt=1e9`, a 1 Gohm shunt
on every node, which lets the operating point converge and adds 1 nA per volt, far below any
current that matters in the loop. The divider bench itself starts with `uic` instead.
