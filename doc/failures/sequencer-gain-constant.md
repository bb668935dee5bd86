# Sequencer: the plan's gain constant put the bandwidth 12% above its centre

With GAIN_K = 425 the model bench gave a closed-loop bandwidth of 2.64 to 2.79 MHz at tt over N = 12 to 20, and 2.66 to 2.78 MHz at ss_hot, against a centre of 2.4 MHz. Only 7% was left to the 3.0 MHz limit, half of the loop-gain window that the budget spends.

The constant came from the plan's hand figures (0.25 uA LSB, 2.5 GHz/V and 70 mV taps at N = 20). It left out the regulator's response and the local gain at the lock point, and the built pump, presets and ring differ from those figures.

## Fix

The model bench derives the constant at each corner from the blocks measured there (gain_k_centred). It is the value that puts the geometric mean of the lowest and highest bandwidth over every N at 2.4 MHz, with the band that the sequencer picks and the code taken before rounding. Note that the constant must be derived again whenever the pump's LSB, the preset taps or the filter change.

The first tt run gave 376.5. After the ring bench's rail mean was corrected (model-ring-window-mean.md) the tt run gave 374.6, so GAIN_K is 375 in rtl/sequencer.sv, rtl/gain_calc.sv and benches/logic/reference.py. All 22 cases of `make logic` pass with it.

| run | GAIN_K | bandwidth | peaking | lock time | gain_k_centred |
|---|---|---|---|---|---|
| `signoff sim signoff/coreclock.toml model --corner tt` | 425 | 2.64 to 2.79 MHz | 0.81 dB | 15.3 us | 376.5 |
| `signoff sim signoff/coreclock.toml model --corner ss_hot` | 425 | 2.66 to 2.78 MHz | 0.72 dB | 15.3 us | 379.3 |
| `signoff sim signoff/coreclock.toml model --corner tt` | 375 | 2.35 to 2.45 MHz | 0.87 dB | 15.3 us | 374.6 |
| `signoff sim signoff/coreclock.toml model --corner ss_hot` | 375 | 2.35 to 2.46 MHz | 0.78 dB | 15.3 us | 371.9 |

Every row comes from the model with block figures from the schematic.
