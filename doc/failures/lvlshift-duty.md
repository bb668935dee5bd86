# lvlshift duty cycle above 55 %

At tt the lvlshift output duty cycle ran from 54.6 % at 2 GHz to 56.4 % at 440 MHz, averaged over 20 cycles, against 50 ± 5 %. The error was already present at n0, the first self-biased inverter, and scaled with the period rather than with a fixed delay. The feedback pair explains it: the PMOS (gate at vss) carries the feedback current while n0 is high and the NMOS (gate at vdd) while n0 is low, and with equal sizes the weaker PMOS lets n0 sit high for longer before the charge on the coupling MIM balances. Widening the PMOS from 0.15 to 0.7 um at L = 4 um brings the duty cycle to 48.3 to 51.0 % over bands 0 and 7, rails 0.74 to 0.94 V and VDD 1.14 and 1.2 V at tt. The ring bench now averages the duty cycle over ten cycles instead of reading one.
