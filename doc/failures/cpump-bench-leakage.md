# Pump bench did not see the leakage on c1

In lock the presets sit on c1 with en low, and the pump must replace their off leakage every reference cycle. That moves the lock phase by I_leak · T_ref / Icp, which is about 30 ps at code 32 for the 11.3 nA that the presets bench reported at ss_hot. The detector-and-pump bench found the zero of the pump's own output charge, with nothing on c1 but the filter, so static_phase_error read 4.8 ps at ss_hot and could not see the leakage at all.

The bench now places the presets on c1 of the filter netlist, with en low and the middle preset selected, through a zero-volt source (vpre). The zero is taken on the charge that reaches C1 and C2, which is the pump's charge less the presets' current. The window ends are now the absolute presets, 0.75 and 0.89 V, and the pump bias is a fixed 4 uA because the bias block no longer follows the supply.

With the presets as they stood (PMOS tap switches on c1), the new bench gave the following at ss_hot. The leakage flows into c1 from the switch wells, so the pump sinks it and the error is negative.

| case | leakage on c1 (nA) | static phase error, old bench (ps) | new bench (ps) |
|---|---|---|---|
| code 76 at 0.75 V | 7.1 | -4.0 | -10.9 |
| code 76 at 0.89 V | 4.7 | -4.8 | -7.6 |
| code 32 at 0.75 V | 7.1 | -3.0 | -18.1 |

The old bench ran at 0.66 and 0.74 of the supply (0.75 and 0.84 V at ss_hot). The leakage itself is mended in the presets (presets-leakage.md), and the bench prints it on every run (presets_leak_low_na, presets_leak_high_na).
