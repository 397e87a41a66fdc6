# Output buffer

The outbuf turns the ring's last CML tap pair (P3, N3) into two full-swing CMOS phases. Each phase
is AC-coupled through 3 fF into a small inverter whose 600 kohm feedback resistor holds its input at
its own trip point. A second inverter of the same ratio restores the swing, and a 6-fin predriver
and a 20-fin driver then carry the 20 fF serializer load. A weak cross-coupled inverter pair between
the two gain-stage outputs pulls the crossings of the phases together. There are four inversions,
so OUTP is in phase with INP.

The duty cycle holds because of the self-bias loop. The resistor carries the difference between
the average output and the gate voltage, so an input inverter whose output stays high for too long
raises its own gate and so shortens its next high time. A 30 mV threshold shift on one input NMOS moves the duty cycle by
only 0.9 points at tt.

The coupling corner and the start-up time trade against each other through the resistor. At full
input swing the gate keeps 0.131 V of the 0.15 V input amplitude at 6.4 GHz and loses 3.7 dB by
0.4 GHz. For small signals at the trip point the inverter gain of about 24 lowers the resistor seen
at the gate, and the corner is 1.8 GHz.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| INP, INN | in | CML, 250 to 350 mV single-ended peak to peak, common mode 0.45 to 0.6 V |
| OUTP, OUTN | out | CMOS 0 to VDD, 20 fF each |

## Results at tt

`benches/outbuf_tb.sp` drives both inputs from sine sources through 1 kohm, with the supply and the
common mode ramped from 0 V in 100 ps. It prints the duty cycle and minimum swing of OUTP over the
last ten cycles, the delay from the input crossing to OUTP, the time after which every cycle is
within one point of the final duty cycle at full swing (`settle_ns`), the supply power and the
input capacitance at INP. Run it from `benches/` as `ngspice -b outbuf_tb.sp`, and change the
frequency with `-D fin=7.2e9` (likewise `swing`, `cm`, `tstop`).

| input | duty (%) | swing (V) | delay (ps) | settle (ns) | power (uW) | INP load (fF) |
|---|---|---|---|---|---|---|
| 5.6 GHz | 49.55 | 0.718 | 39.6 | 1.65 | 146 | 0.39 |
| 6.4 GHz | 49.45 | 0.718 | 39.2 | 1.76 | 166 | 0.39 |
| 7.2 GHz | 49.34 | 0.717 | 38.7 | 1.71 | 186 | 0.38 |
| 13 GHz | 47.98 | 0.689 | 36.2 | 1.81 | 321 | 0.37 |

The swing is slightly above VDD because the edges couple through the drain capacitance. Swing and
common mode change little at 6.4 GHz: over 250 and 350 mV and 0.45 and 0.6 V the duty cycle stays
at 49.44 to 49.45% and the delay at 38.3 to 40.3 ps. A common mode of 0.6 V settles last, at
2.07 ns, since the whole step at power-up passes the coupling capacitor and has to decay.

One run at each other corner (6.4 GHz) gave the following. These are first checks, not signoff.

| corner | duty (%) | swing (V) | delay (ps) | settle (ns) |
|---|---|---|---|---|
| ss_hot | 48.32 | 0.673 | 51.8 | 2.55 |
| ss_cold | 49.37 | 0.682 | 46.8 | 2.55 |
| ff_cold | 50.06 | 0.757 | 29.7 | 1.12 |
| ff_hot | 49.66 | 0.751 | 33.9 | 0.97 |

## Open points

No mismatch seeds have been run yet, so the duty cycle against the 47 to 53% budget is known only
from single offsets. The reference-rate common-mode steps that tail injection puts on the taps
pass the coupling capacitors and have not been studied. The buffer still drives the divider correctly
at 45 GHz and stops toggling at 50 GHz, where the gain stage swings only from 0.02 to 0.35 V.
