# Bench model: SD hold in the bandwidth run

Before its bandwidth steps, bench model stops the alignment loop and writes SD's last code into
the TRIM register, so that no SD step shows up in the FTL's response. It wrote the code into the
register's low bits as they stood. With SD at six bits and the register's field still four
bits wide (the logic takes the field as SD's top four bits until its map is widened), code 33
went in as field 1 and bit 5 landed in the PW override. SMP jumped by 28 codes, the FTL chased
the new balance, and at ss_hot the run failed with "the code ends at -1.43 of the change it
needs", so `ftl_bw_mhz` had no figure.

The hold now writes the code through `trim_value`, which rounds it to the field and leaves the
other bits alone. From the same fitted parameters the run gives 0.378 MHz at ss_hot (model,
`build/model/ss_hot_params`), against 0.38 MHz in the CI run of 9c7a1dd. The rounding moves SD
by up to two codes (about 1 ps) before the 400 settling cycles, and it goes away with the
widened register.
