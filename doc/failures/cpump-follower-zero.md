# Dummy follower peaked at the lowest code

The two-stage dummy follower was first built with a 10 kohm nulling resistor in series with its Miller capacitor. At code 32 its closed-loop response from out to the dummy node peaked by 6.6 dB near 16 MHz (tt, 1.14 V), while code 100 was flat. The second stage runs at Icp/4, so at code 32 its 1/gm is about 20 kohm and the compensation zero stayed in the right half-plane. We raised the resistor to about 24 kohm (rppd, 0.5/45 um), which brought the peaking at code 32 under 0.4 dB at tt and at ss_hot.
