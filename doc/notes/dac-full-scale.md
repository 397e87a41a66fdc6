# DAC turned the ring back at the top of its code at ff_hot

With the VBD diode at 44 fins, the DAC's full scale was about 320 uA at ff_hot, almost 70% of the
stage 3 tail. In the ring bench at that corner the band nearest 6.4 GHz ran at 6.095 GHz at code
768 and 6.113 GHz at code 1023, so the last quarter of the code sped the ring up again, and at
ss_hot the same quarter moved it by only 0.1%. Near the top of the code the stage 3 loads approach
saturation and stage 3's common mode falls far enough to starve stage 1, the effect met on the
first ring with too little load. The VBD diode went to 63 fins at the same current, which cuts the full scale by 30%
(233 uA at ff_hot, 167 uA at tt). Every step is positive at all five corners, and the DAC still
spans 6.0 to 9.6% against band steps of at most 1.74%.
