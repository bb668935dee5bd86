# lvlshift: frozen circuit resonates at ff_cold

At ff_cold the edge estimate of lvlshift gave 42.3 ps of the 42.5 ps total, against 0.92 ps at tt and 0.20 ps at ss_hot. The slope at the rising crossing of out was normal (19.0 V/ns) and the in-band spectrum was close to the other corners. The frozen spectrum, however, rose from 0.73 µV/√Hz at 100 MHz to 221 µV/√Hz at 562 MHz, a peak 9.6e4 times (in power) over its level at 25 MHz, and the folding above 500 MHz turned that peak into a white timing floor. No other block at any corner peaks above its 25 MHz level.

The out crossing is judged while y passes through the output inverter's trip point, and the weak x/y latch is then near its own. Frozen there, the linearised shifter has poles close to the imaginary axis. The running circuit passes through that point in a few picoseconds, so the peak belongs to the frozen circuit and is not timing noise.

## Fix

- The estimate refuses any frozen spectrum that peaks more than 100 times (in power) above its 25 MHz level, with the block, the ratio and the frequency in the message.
- In the lvlshift noise run the latch partner x is held by a source, which breaks the latch loop over the sweep. The noise of x that reaches y through the weak latch is left out. At tt the term fell from 0.92 ps to 0.16 ps, which suggests that the latch loop also inflated the earlier tt figure, and at ff_cold it is 0.23 ps.
