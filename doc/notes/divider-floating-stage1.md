# Divider miscounted from a floating TSPC stage-1 node

The first transistor divider gave 18 input cycles per DIV period for N = 16 at 8.3 GHz. Cells 1
and 2 produced extra COUNT edges half a clock away from any clock edge, so MOD pulsed twice in some
divisions. The cause was the stage-1 node of the count flop, which floats low while its clock is
high. When MOD rose after the edge, the MOD transistor, then next to that node, connected it to the
stack node count3, which still held charge from an earlier cycle, while the PMOS stack above it
charged as well. The node rose to 0.28 V, half opened Nc9 and pulled county down, so COUNT rose in
the middle of the cycle. The stack was reordered so that the static P input sits next to the
stage-1 node, and each flop got a weak keeper (Nc16 and Nc17, Nm14 and Nm15) that holds the stage-1
node low while CK and the precharged node are high. After that every N from 14 to 18 divides
correctly from 4 to 20 GHz at tt.
