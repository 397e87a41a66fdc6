# Model match: the step read where the model's phase applies

Row model_match compares the model's response to REF steps of +T/8 and -T/8 with the transistor
loop's, each started from the transistors' code, SD and phase. In the CI run of 82f1e59 it read
34 to 411%, the -T/8 step the worse everywhere. Standalone loop runs at tt, ss_hot, ss_cold and
ff_hot (`build/me/loop_C`, transistors, the bench as of e4c1cfd, the same held codes and
`correction_ps` as that CI run) show three causes, and the bench now handles each.

## Where the transistors are read

The model is edge by edge. At each pulse it moves the ring's phase at once by the curve's
correction, and the ring then runs free to the next pulse. The bench read the transistors at the
first rise after the pulse's centre. At tt that rise sits 9.6 ps after the centre, inside the
40 ps pulse, and on the -T/8 step it landed at 36.8 ps, still being pulled. The ring also goes on
moving for a few periods after the pulse while its amplitude recovers: at ss_hot the rise
a quarter period after the pulse's end had taken back 40% of the -T/8 step, and the rise four
periods later 91%. The phase that the next pulse sees is the one the model carries, so the bench
now reads the transistors at the first rise four periods after the pulse's end
(`RESPONSE_AFTER`). Reads at four and at eight periods agree within 0.1 ps at tt, ss_hot and
ss_cold. The edges inside the pulse stay judged by `edge_shift_ps`.

## The model's ring at the held code

The held code comes from the sweep's free-running period, which the tuning fit missed by 0.245%
at tt. The model's ring kept the unrefined tuning, so at the held code it ran 0.24% slow and
each of its pulses pulled 6 ps, where the transistors' pulled 1.5 ps. The bench now refines the
band's error from that period before fitting the model, as bench model does, and takes the held
code from the refined tuning. Recomputed from those runs' tuning and sweep, both ways give the
same held code (569 at tt, 557 at ss_hot, 448 at ss_cold, 481 at ff_hot).

The transistor ring still drifts by `correction_ps` between pulses at the held code, and the
curve's early side is steep: at tt its unstable zero lies 0.2 of a period early of the stable
zero, so a step of T/8 lands within 0.07 of a period of it. The model's ring therefore takes the
transistors' own drift over the four cycles before each step (`ring_drift`, printed as
`step_up_drift_ps` and `step_up_model_offset_pct`), so both lock at one point of the curve.

## The model's lead

The model starts from the transistors' phase and pulls in before its step. At ff_hot 12 cycles
left it still moving by 8 to 19 ps when the step came (59.6% on the +T/8 step), so the lead is
now 24 cycles.

## Figures

Model runs offline on the stored records (`build/me/mm.py`, `build/me/after.py`), transistor
waveforms and model responses, worse of the two steps:

| comparison | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| as in CI | 93.5% | | | |
| rise a quarter period after the pulse, refined tuning | 28.4% | | | |
| and the transistors' drift in the model, lead 12 | 13.1% | 69.7% | 28.5% | 59.6% |
| and lead 24 | 7.8% | 64.5% | 20.3% | 30.5% |
| rise four periods after the pulse (the bench now) | 3.8% | 13.5% | 11.5% | 1.8% |

The lead-12 row is the bench's own output in those runs. The -T/8 step stays the worse at every
corner but ff_hot.

Denser sweeps at N = 16 were also tried at tt, with 6 or 8 locked pulses spread over +-0.16 of a
period around the zero (`build/me/sw16_6_16`, `build/me/sw16_8_16`), and with pulses 8 periods
apart instead of 3.3 at tt and ss_hot (`build/me/sp8_C`). With the quarter-period read they
moved the -T/8 figure at tt to 19.3, 21.8 and 12.1%, and at ss_hot to 52.7%, so the sweep was
left as it was.

In the CI run of 9c7a1dd the bench gave 3.8% at tt, 13.5% at ss_hot, 11.5% at ss_cold, 3.2% at
ff_cold and 1.8% at ff_hot, the offline figures above to the last digit where both exist.
