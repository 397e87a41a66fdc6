# FTL bandwidth run with the alignment loop still on

After SD went to six bits, bench model's bandwidth run at ss_hot failed with "the code ends at
+1.56 of the change it needs" (run `build/fit_ss_hot`, model). The run holds SD by rewriting TRIM
with the alignment loop off, and it still cleared the old fields ([3:0] and the enable in [8]), so
SD's two new bits and the new enable in [10] stayed set. The alignment loop kept stepping SD
during the frequency steps, and each step moved the code by several codes.

The run now clears TRIM[5:0] and TRIM[10] before it writes the held SD.
