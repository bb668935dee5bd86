# lvlshift: frozen circuit resonates at ff_cold

At ff_cold the edge estimate of lvlshift gave 42.3 ps of the 42.5 ps total, against 0.92 ps at tt and 0.20 ps at ss_hot. The slope at the rising crossing of out was normal (19.0 V/ns) and the in-band spectrum was close to the other corners. The frozen spectrum, however, rose from 0.73 µV/√Hz at 100 MHz to 221 µV/√Hz at 562 MHz, a peak 9.6e4 times (in power) over its level at 25 MHz, and the folding above 500 MHz turned that peak into a white timing floor of 6.3e-9 V²/Hz. No other block at any corner peaks above its 25 MHz level.

The out crossing is judged while the weak x/y latch is near its trip point, and frozen there the linearised shifter has poles close to the imaginary axis. The running circuit passes through that point in a few picoseconds, so the peak is a property of the frozen circuit and not timing noise.

## Fix

The estimate now refuses any frozen spectrum that peaks more than 100 times (in power) above its 25 MHz level, with the block, the ratio and the frequency in the message, so the model bench fails at ff_cold instead of printing 42.5 ps. lvlshift needs an estimate that does not freeze the latch at its trip point, for example at the outputs of its input stages. That is not done yet, so model.jitter_rms_ps has no value at ff_cold.
