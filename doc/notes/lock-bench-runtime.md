# Lock bench: time step and operating point

At a 2 ps maximum step most sweeps stopped with "timestep too small", each at a different time
and node (B0 at 2.3 and 4.7 ns, REF at 14.1 ns, with kit TIE cells or BUFx2 on the controls, and
with or without wire capacitance on them). A repeat at 1 ps always ran. The sweeps now run at
1 ps from the start. One N (24 pulses, about 30 ns simulated) then takes 220 to 400 s of CPU
on the installed ngspice, depending on the machine's load, so a corner with the tuning run
took 17 to 20 CPU-minutes (bench_cpu_s 1032 to 1218 s) against the 6 minutes planned. The
three sweeps run two at a time, about 12 minutes of wall time a corner.

At ss_hot the N = 14 sweep (band 23 or 24, PW = 4) found no operating point ("Transient op
failed", trouble at B3), and a repeat that started on band 6 failed the same way, while the
tuning run (band 6, code 512, N = 16, PW = 0) converged at the same corner. A sweep whose
operating point fails is now repeated from the tuning run's setting, with band, code, divide
ratio and PW switched through their kit buffers 0.6 ns before the first REF edge.
