# Ring: band decoder on the raw supply

The thermometer decoder ran from vdd, so 40 MHz ripple reached the gates of the on band switches and moved their resistance in series with the bank MIMs. With only the decoder on the rippled supply the ripple bench read 6.6 ps p-p at ss_hot (band 6), against 1 ps allowed for this path.

The decoder now runs from vdec, filtered from vdd by about 50 kohm of rppd and 2.5 pF of NMOS gate (125 ns, a corner near 1.3 MHz). The decoder is static and draws only leakage, so the drop stays under 1 mV. After power-up vdec settles within about 0.6 us, well inside the 48 reference cycles before the band search. The band bits come from logic on vdd and are rippled with the decoder's supply in the ripple bench.
