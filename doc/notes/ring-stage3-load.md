# Stage 3 frequency turned back at high DAC current

With 10 fins of PMOS load and VBP3 at 0 V, the frequency fell with stage 3 current up to about
500 uA and then rose again at 600 uA. At that point the stage 3 output common mode had dropped to
about 0.33 V, most likely pushing the pair out of saturation, so a DAC on this stage would not have
been monotonic. The loads are now 16 fins at VBP3 = 0.1 V and the stage 3 current spans only 370 to
553 uA over the DAC range. An ideal-current sweep of this stage design over 300 to 575 uA falls
steadily, and every band is slower at code 1023 than at code 0. A code-by-code check is still open.
