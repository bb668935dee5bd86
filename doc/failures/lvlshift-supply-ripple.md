# lvlshift: delay moved by supply ripple

lvlshift ran from vdd, and its delay sits on the output's phase path. A scratch deck at ss_hot (ring in band 1 or band 4 on a quiet driven rail, lvlshift, div2 and outbuf into 100 fF, 10 mV at 40 MHz on the shifter's supply alone) gave these deviations, taken edge by edge against a quiet run:

| ring frequency | lvlshift supply | p-p at lvlshift out | p-p at clk_out |
|---|---|---|---|
| 303 MHz | vdd | 18.7 ps | 22.6 ps |
| 303 MHz | 500 ohm, 50 pF | 3.4 ps | 4.1 ps |
| 720 MHz | vdd | 14.6 ps | 18.5 ps |
| 720 MHz | 400 ohm, 100 pF | 1.7 ps | 2.2 ps |

Most of the sensitivity is in the self-biased input inverters, whose bias follows vdd only through a corner near 20 MHz, so the trip point moves against the ring waveform. Note that outbuf reads a larger deviation than the shifter's own output, because the shifter's high level ripples into outbuf's first stage.

The shifter now runs from a local supply vls, filtered by about 300 ohm of rppd and 250 pF of NMOS gate (75 ns). The resistor drops about 40 mV at the shifter's 120 to 160 uA. The result at each corner is the lvlshift share printed by the ripple_shares bench.
