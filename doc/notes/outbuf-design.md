# Output buffer

The outbuf turns the ring's last CML tap pair (P3, N3) into two full-swing CMOS phases. Each phase
is AC-coupled through 3 fF into a small inverter whose 600 kohm feedback resistor holds its input at
its own trip point. A second inverter of the same ratio restores the swing, and a 6-fin predriver
and a driver of 20 NMOS and 23 PMOS fins then carry the 20 fF serializer load. A weak cross-coupled inverter pair between
the two gain-stage outputs pulls the crossings of the phases together. There are four inversions,
so OUTP is in phase with INP.

The duty cycle holds because of the self-bias loop. The resistor carries the difference between
the average output and the gate voltage, so an input inverter whose output stays high for too long
raises its own gate and so shortens its next high time. A 30 mV threshold shift on one input NMOS moves the duty cycle by
only 0.9 points at tt (at 300 mV of input swing). The loop does nothing for the stages behind the
input inverter, so the driver's PMOS is sized for equal rise and fall times over the corners (see
the note on the driver).

The coupling corner and the start-up time trade against each other through the resistor. At full
input swing the gate keeps 0.131 V of the 0.15 V input amplitude at 6.4 GHz and loses 3.7 dB by
0.4 GHz. For small signals at the trip point the inverter gain of about 24 lowers the resistor seen
at the gate, and the corner is 1.8 GHz.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| INP, INN | in | CML, 125 to 300 mV single-ended peak to peak, common mode 0.55 to 0.61 V |
| OUTP, OUTN | out | CMOS 0 to VDD, 20 fF each |

## Results

The buffer is judged with the ring itself driving it, since the ring's taps swing well below the
300 mV that the first testbench used, and least at the slow corners. The table gives CKP's duty
cycle with 20 fF on each output, all from transistors. The first duty column comes from runs of
the whole analog top near the target frequency (band 13, code 512, injection off), the start-up
runs named in the start-up note, after settling. The second drives the buffer alone from a tap pair
at each corner's band-0 swing and frequency (runs `tb_vP23_<corner>` of `benches/outbuf_tb.sp`),
where the swing is smallest. The last column is the ring-driven band-0 runs of the divider note
(`fast_<corner>`), made with the earlier driver of 20 PMOS fins.

| corner | P3 swing on band 13 (mV) | ring, band 13 | tap pair at the band-0 swing and frequency | earlier 20-fin driver, ring on band 0 |
|---|---|---|---|---|
| tt | 221 | 50.41% | 50.46% | 49.10% |
| ss_hot | 181 | 49.58% | 49.54% | 47.45% |
| ss_cold | 196 | 50.43% | 50.59% | 48.81% |
| ff_cold | 256 | 50.86% | 50.84% | 50.07% |
| ff_hot | 226 | 50.49% | 50.48% | 49.41% |

With the 23-fin driver every corner is within 0.9 points of 50% without mismatch, against 2.55
points at ss_hot before. Driven by the ring on band 0 at ss_hot, the new driver gives 49.45%
(run `after_ss_hot`) against 47.45% with the old one. With the earlier driver a tap pair at the band-0 swing gave
the ring-driven duty within 0.1 points (47.55 against 47.45% at ss_hot, 49.12 against 49.10% at tt),
so the buffer bench at the measured swing stands for the ring. The 25-seed duty bench still has to
show the spread from mismatch.

In the start-up runs the divider's own buffer (DCK) and CKP settle to within one point of their
final duty 19.6 to 24.6 ns after the start of a 20 ns ramp, within about a nanosecond of the ring
reaching full swing and long before the ring's frequency settles. The 600 kohm and 3 fF self-bias
therefore does not lengthen the start-up.

`benches/outbuf_tb.sp` still drives the buffer from two sine sources through 1 kohm, now at the
ring's tt swing near 6.4 GHz (245 mV, common mode 0.58 V) by default. Run it from `benches/` as
`ngspice -b outbuf_tb.sp`, and change the frequency with `-D fin=7.2e9` (likewise `swing`, `cm`,
`tstop`). It prints the duty cycle and minimum swing of OUTP over the last ten cycles, the delay
from the input crossing to OUTP, the settling time, the supply power and the input capacitance at
INP. At tt and 6.4 GHz it gives 50.46%, 39.4 ps of delay, 1.91 ns of settling, 169 uW and 0.40 fF.

## Open points

No mismatch seeds have been run yet. The reference-rate common-mode steps that tail injection puts
on the taps pass the coupling capacitors and have not been studied.
