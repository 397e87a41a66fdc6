# Testbench speed: Newton tolerance

The first refpulse and bbpd decks ran at about 3 ns of simulated time per CPU minute, with about
17 Newton iterations per accepted time point. The BSIM-CMG devices leave residual currents near
the default current tolerance of 1 pA, so the iterations stalled without diverging. With
`.options abstol=1e-10` the same refpulse deck gives identical figures (pulse width, SMP delay
and CKR delay to the last printed digit) in 18 s instead of 62 s of CPU time, and the bbpd
testbench runs at about 60 ns per CPU minute. Every switching current in these blocks is above a
microamp, so 100 pA is still four orders below what matters.
