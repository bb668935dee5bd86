# Ripple: supply paths around the regulator

At ss_hot the ripple bench reads about 14 ps against 12 ps, although the regulator rejects the 40 MHz ripple by about 33 dB. Runs with parts of the bench moved to a quiet copy of the supply split the deviation by path (band 6, vref 0.807 V). With only the regulator and bias on the rippled supply the deviation was 6.4 ps, and with only the ring's band decoder it was 6.6 ps. With the regulator on the quiet supply and lvlshift, div2 and the decoder on the rippled one it was 17.5 ps, so lvlshift is the largest path. The regulator path partly cancels the others in the full bench. This is not fixed, because the remaining paths are in lvlshift and the ring's decoder rather than in the regulator.
