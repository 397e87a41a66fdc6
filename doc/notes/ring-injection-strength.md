# Injection current too weak at first

With 80-fin injection sources, the injected current with INJ held high was only 1.3 times the
450 uA tail, because the tail node falls to about 0.13 V and starves both sources. The sources and
switches are now 160 fins, and in the transient the injected current peaks at twice the tail. The
larger switch gates then kept the 39 ps pulse from reaching full swing through INVx2 and INVx5 (it
peaked at 0.59 V), so the testbench now drives INJ through INVx3 and INVx11. The larger devices
also load the tail nodes and raised the free-running frequency by about 1%, which moved 6.4 GHz
away from mid code. The fixed capacitor went from 21 to 21.5 fF to bring it back.
