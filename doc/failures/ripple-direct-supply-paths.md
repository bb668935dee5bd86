# Ripple: supply paths around the regulator

At ss_hot the ripple bench read about 14 ps against 12 ps, although the regulator rejects the 40 MHz ripple by about 33 dB. Runs with parts of the bench moved to a quiet copy of the supply split the deviation by path (band 6, vref 0.807 V). With only the regulator and bias on the rippled supply the deviation was 6.4 ps, and with only the ring's band decoder it was 6.6 ps. With the regulator on the quiet supply and lvlshift, div2 and the decoder on the rippled one it was 17.5 ps, so lvlshift was the largest path.

The decoder and lvlshift now run from filtered local supplies (ring-decoder-supply.md, lvlshift-supply-ripple.md). The bench gives every path its own copy of the supply and prints the share of each path, measured with that copy alone rippled. Every share and the total are taken edge by edge against a quiet run from the same start, because the regulator is still settling when the edges are taken and a line fitted to one run alone read that settling as deviation. The div2 share, whose path does not reach clk_out, shows the floor of the method, which is now under 0.4 ps (ripple-edge-noise.md).

outbuf was the last large path and now also runs from a filtered local supply (ripple-outbuf-path.md). The shares at every corner are in ripple-bench-cost.md.
