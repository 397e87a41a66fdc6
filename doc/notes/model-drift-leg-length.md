# Drift legs too short where the range moves the code little

At ss_hot the ring's period changes by only 0.14% from -40 to 125 C at band 22, code 512, about
20 DAC codes. Both drift legs of the first ss_hot run (`build/model_cut/ss_hot`) ran out of
cycles after one hop, at a model temperature of -4300 C and +4400 C, and the bench printed two
misses.

Cause: a leg's length allowed for the range's own codes and one band step a hop, but not for the
way from the settled code (557 at N = 16) to the DAC's end, where the first hop happens. At tt the
range alone moves the code some 600 codes, which hid this.

Fix: a leg may now take the whole DAC range on top. The temperatures a leg reaches past the range
have no physical meaning, as before: the drift goes on along its last slope only to produce the
hops, and `drift_past_range_pct_*` says how far the period ran past what the range gives.
