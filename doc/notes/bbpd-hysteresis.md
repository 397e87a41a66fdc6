# bbpd: hysteresis from the hold latch

The first sense amplifiers drove a NAND set-reset latch straight from their sense nodes. The
resolution run, which alternates the sign of a DC input each cycle, resolved 20 mV but read
+10 mV, +5 mV and every smaller positive input as 0 after a 0. The latch's NMOS input sits in a
conducting stack on one side and in an open stack on the other, so the two sense nodes see
different gate loads that depend on the previous decision, and the amplifier favoured repeating
it by more than 10 mV. Each sense node now drives a one-fin inverter, whose load is the same on
both sides when evaluation starts, and the inverters set a NOR latch. The same run now resolves
1 mV of either sign after the opposite decision.
