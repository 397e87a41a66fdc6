# Range pins shifted the loop deck's outputs

When the logic's R2..R0 joined the d_cosim output, they went into the wrappers, the digital side of
`benches/cosim.inc` and the subcircuit's pins, but not into the input list of the output bridge
`Aout`. That bridge then had 40 digital inputs for 43 analog outputs and paired them by position,
so every pin after B0 took the bit three places further down the vector: R2..R0 got NS4..NS2, the
code pins read 676 where the logic held 540, and SD read the pulse width's 3 instead of 8. The tt
loop step run from band 16, code 540 (`python3 -m benches.loop_bench loop --corner tt --band 16
--code 540 --no-direction`, transistors) did not lock.

With R2..R0 in the bridge's input list the same run locks, holds code 540 and draws 1.50 mW.
