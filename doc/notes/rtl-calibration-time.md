# Cold start near the 3 us row after a band search one band off

With a 32-cycle search window the count resolves 3%, so the search can end one band off when the
target lies near the search code. The first sequencer then measured the band found, saw its code
off the DAC, and ran a second full fine pass in the next band before measuring both neighbours,
about 170 cycles more. The model bench's note "Cold start over the 3 us row when the band search
lands one band off" reached 3.01 us that way. The sequencer now measures the band found and its
neighbours in one sequence, runs each division while the next band is measured, and when the band
found misses toward a slower band it stops measuring the band below as soon as that is known. In
the calibration testbench a cold start after the wait now takes 773 cycles at N = 16, and 799 in
the case where the band found misses. The first sequencer took 825, and 997 where the search
ended one band off.
