# Reset values taken from register outputs

The sequencer's band register first reset to the BAND register's value, so that the preset band
reached the ring from reset on. A reset value that is a signal rather than a constant makes an
asynchronous-load flop, and Yosys mapped those 15 flops (band and code) to `$_ALDFFE_` cells, which
the kit's standard cells do not provide. The registers now reset to constants, and the band output
takes the BAND register through a multiplexer in IDLE, WAIT and FAIL, which gives the same value
from reset on. Synthesis is now left with asynchronous reset and set flops only.
