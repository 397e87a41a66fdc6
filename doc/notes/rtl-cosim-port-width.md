# d_cosim output wider than the Icarus shim's word

The register map called for one d_cosim output vector of 38 bits. ngspice's Icarus shim keeps each
Verilog port's value in a single 32-bit word (its `aval`/`bval` pair) and builds its bit masks by
shifting a 32-bit integer, so bits 32 to 37 of one port would be lost or land on the wrong nets.
`naplock_cosim` therefore splits the output into `dout_high[37:31]` and `dout_low[30:0]`. The shim
numbers the bits of successive ports one after the other, so the ngspice instance still lists 38
nets with LOCK first, as for a single `dout[37:0]`. Any later output must go into a port that stays
at 32 bits or fewer.
