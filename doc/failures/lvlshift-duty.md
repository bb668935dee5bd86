# lvlshift duty cycle above 55 %

At tt and VDD 1.2 V the lvlshift output duty cycle ran from 52.8 % near 1.9 GHz to 56.9 % at 306 MHz, against 50 ± 5 %. It grows as the frequency falls, which points at the coupling MIM (20 fF) drooping through the MOS feedback pair, whose resistance differs above and below the trip point. The bench also measures it on one cycle only five cycles after start-up, before the self-bias has fully settled. Not fixed. A larger coupling MIM or a longer feedback device, and a duty figure averaged over the ten measured cycles, are the first things to try.
