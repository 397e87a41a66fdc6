# Loop bench: presets on the band whose tuning was measured

The loop bench fits the model from four free-running settings: two bands at mid code, and two
codes on the band nearest N x REF. The model's own calibration then chose its settled band from
that fit, and at tt it chose band 11, one below the measured band 12. The fit extrapolates to
band 11, and there the model's ring ran 0.76% off the transistors' at the same code, so in the
model's phase-step run the ring drifted 19 ps a cycle before the step while the transistor ring
sat locked. model_error_pct read 180% at tt and 203% at ss_cold.

The presets now stay on the measured band. The model still settles from a cold start, and its
offset from N x REF where its FTL balances (the SMP alignment's share) is carried over to the
measured band's code.
