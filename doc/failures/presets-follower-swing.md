# Presets: follower could not pull its output gate low at ss_hot

The first follower used a five-transistor OTA with a PMOS mirror load. Its output cannot fall below the tail node, which sits one Vgs under the tap (about 0.44 V for the 0.82 V tap at ss_hot). The output PMOS then had only 0.70 V of Vsg and sourced about 55 uA, so c1 rose at 0.3 mV/ns and missed the 0.1% mark within 500 ns. An extra common-source stage moved the same floor to its own input and latched the loop high.

## Fix

Both amplifiers are now symmetric OTAs (presets_ota), whose output swings from rail to rail. The slowest move settles to 0.1% in 150 ns at ss_hot and 317 ns at ff_cold, against 400 ns (20 reference cycles).
