# Ring too light for the regulator

The first ring (8 and 12 um devices at L = 0.26 um, MIMs of 13 to 29 fF) drew 0.1 to 0.4 mA from the rail. At VDD 1.14 V and a 0.9 V control voltage the regulator then settled its operating point at a rail of 1.12 V, because it is designed for a ring load of 2 to 5 mA. The ring, its MIMs and its switches were scaled by eight, which puts the running current at about 1 to 3 mA and also lowers the ring's noise. The regulator still delivers about 1.02 V for 0.9 V at 1.14 V with the scaled ring, so the bench can drive the rail from the control voltage (regulated=0) until that is mended.
