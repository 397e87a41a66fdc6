wrdata sample for the measurement tests: a trapezoid on v(a) and a 0.7 mA supply load
Va a 0 PWL(0 0 20p 0.7 100p 0.7 140p 0 200p 0)
Ra a 0 10k
Vdd vdd 0 0.7
Rload vdd 0 1k
.control
set num_threads=1
tran 5p 200p
wrdata wrdata_rc.txt v(a) i(vdd)
.endc
.end
