# Spur measurement: fitting the edge grid alone reads low

The reference spur is taken from the output's edge times: their deviation from an ideal grid is
the phase modulation, and its component at the reference frequency gives the sideband. Fitting
the grid (start and period) first and the component afterwards let the period absorb part of a
sawtooth, which read 0.5 dB low over four reference periods and 1.3 dB low over two. The grid and
the component at the reference frequency are now fitted together by least squares, and the tests
hold a 3 ps sawtooth at 6.4 GHz to -34.3 dBc within 0.5 dB, also against a direct FFT.
