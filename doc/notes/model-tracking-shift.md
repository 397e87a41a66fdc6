# Tracking shift for the alignment loop

With the FTL's target and SD's start code written from characterisation, the tt parameters give
these results for the tracking gear's shift (model, `python3 -m benches.model_bench model
--parameters build/model_helper/final_tt/model_parameters.json --tracking-shift S`).

| shift | run (`build/model_cut/`) | ftl_bw_mhz | SD in the reachable case (state 0, SMP 5 ps early) | worst window c there (ps) | relock_cycles |
|---|---|---|---|---|---|
| 4 (reset) | `preset_tt` | 0.055 | 5 to 9 after 32768 cycles, still swinging | 1.51 | 15 |
| 7 | `shift7_tt` | 0.51 | 7 to 8 from 12288 cycles on | 0.85 | 15 |
| 8 | `shift8_tt` | 1.12 | 7 to 8 from 12288 cycles on | 0.75 | 15 |

At shift 4 the tracking gear needs about 2,800 cycles to follow one SD step, so the alignment loop
keeps stepping on stale reads and SD swings over five codes. Shift 8 settles SD but puts the FTL's
bandwidth over 1 MHz. Shift 7 settles SD within two codes and keeps the bandwidth at half of 1
MHz, so the FTL register should reset to 0x0417 (target 2, as measured at every N so far) in
place of 0x0014. The cases with SMP 5 ps late sit at SD's bottom code at every shift (see the
note on SD's range).
