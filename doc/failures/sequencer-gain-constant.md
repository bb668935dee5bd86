# Sequencer: the plan's gain constant put the bandwidth 12% above its centre

With GAIN_K = 425 the model bench gave a closed-loop bandwidth of 2.64 to 2.79 MHz at tt over N = 12 to 20, and 2.66 to 2.78 MHz at ss_hot, against a centre of 2.4 MHz. Only 7% was left to the 3.0 MHz limit, half of the loop-gain window that the budget spends.

The constant came from the plan's hand figures (0.25 uA LSB, 2.5 GHz/V and 70 mV taps at N = 20). It left out the regulator's response and the local gain at the lock point, and the built pump, presets and ring differ from those figures.

## Fix

The model bench now derives the constant at each corner from the blocks measured there (gain_k_centred). It is the value that puts the geometric mean of the lowest and highest bandwidth over every N at 2.4 MHz, with the band that the sequencer picks and the code taken before rounding. The tt run gave 376.5, which rounds to a GAIN_K of 377 for rtl/sequencer.sv. Note that the constant must be derived again whenever the pump's LSB, the preset taps or the filter change.

| run | GAIN_K 425, bandwidth | gain_k_centred |
|---|---|---|
| `signoff sim signoff/coreclock.toml model --corner tt` | 2.64 to 2.79 MHz | 376.5 |
| `signoff sim signoff/coreclock.toml model --corner ss_hot` | 2.66 to 2.78 MHz | 379.3 |

Both rows come from the model with block figures from the schematic.
