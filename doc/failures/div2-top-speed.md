# div2 stops at the top of band 7

In the ring bench at tt and VDD 1.2 V, band 7 at the top of the control range runs at 1.91 GHz (rail 0.918 V), and div2 gave no output edge after 100 ns, so div2_ok is 0. At VDD 1.14 V with the rail left at 1.02 V by the regulator the ring ran at 2.35 GHz and div2 failed the same way. The cause is not isolated yet: either the TSPC stages are too slow at this clock, or the lvlshift output no longer swings fully above about 1.8 GHz. Not fixed. The next step is a div2 run from an ideal 50 ohm clock at 1.5 to 2.5 GHz to separate the two.
