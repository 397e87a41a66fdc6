# Band hop onto a landing code measured before the drift

A hop first loaded the landing code exactly as calibration had measured it. The drift that carries
the code to the end of the DAC moves the right code in the next band by about as much. In the
calibration testbench's hop case (a 4.6% drift toward a faster ring, about 430 codes) the hop lost
LOCK, and the FTL ended 3.1% off the target. The model bench's note
"Band hop onto a stale landing code" shows the same at 1.4%. A hop now loads the landing code plus
the change of the code since the landing code was measured, and goes only if that lands on the DAC.
Landing codes are also kept as signed 12-bit numbers when they fall off the DAC at calibration,
since the drift that leads to a hop can bring them back onto it. Both hop cases in the testbench,
one from such a landing code, now keep LOCK through the hop.
