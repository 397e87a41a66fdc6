# Ring testbench ran thirty times slower with kit drivers

With kit BUFx2 cells driving the DAC switch gates, a 50 ps transient took 2074 time points and
about 27 Newton iterations per point, against 59 points and 3 iterations with ideal drivers. The
extracted nets of the cells next to the small DAC switch gates never met the default 1 pA current
tolerance. The testbenches set `abstol=1e-10`, which restores the speed and is still far below the
0.2 uA DAC step. The band drivers alone did not show the problem.
