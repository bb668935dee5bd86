# Sequencer: a stopped divider holds the rail at the top

With the loop closed, a ring that runs faster than div2 or lvlshift can follow gives no feedback edges. The PFD then pumps up, the rail goes to the regulator's top and the ring stays above the divider's limit, so the loop cannot come back by itself. The RTL only left the lock test after eight failed windows, and nothing said why.

The sampled model had no such limit, and its rail followed vctrl without bound. The model of commit 7e661e4, run alone with band 0 at N = 20 and the pump released at code 64 from the middle preset, settled at 1.0 GHz with the rail at 1.317 V, above the 1.2 V supply, after 3000 cycles.

The logic case divider_stop makes the model's div2 stop above a ring frequency of 1.3 GHz and removes every div2 edge for 40 cycles while locked at N = 20, which pushes the ring past that frequency. On the RTL of 736fa1f (bench of commit 71e6f5a, model with the rail clamp) the pump stayed released for 200 cycles with the rail at the regulator's top of 1.130 V, no status bit was set, and lock came back 23.16 µs after the stop.

## Fix

A lock-test window that counts under 16·N is taken as a stopped divider. The sticky stop bit (status bit 15) is set and the sequence reruns from calibrate, which holds the pump and presets C1. The model clamps the rail at the supply less 70 mV and vctrl at the supply. In the same case the pump was on hold 93 cycles after the stop, the rail peaked at 0.997 V and the loop locked again 14.6 µs after the stop.
