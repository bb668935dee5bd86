# div2 stops at the top of band 7

In the ring bench at tt and VDD 1.2 V, band 7 at the top of the control range ran at 1.91 GHz and the divider check found no div2 output edge, so div2_ok was 0. Run alone from a 50 ohm source with 50 ps edges and its 10 fF load, div2 divided correctly up to 2.8 GHz at tt, 2.3 GHz at ss_hot and 3.4 GHz at ff_cold, at VDD 1.14 V and at the corner supply. A ring, lvlshift and div2 run then showed div2 toggling normally. The cause was the bench: the threshold vector was called half, the same name as the div2 output node, so v(half) read the constant threshold and never crossed it. The vector is now vmid and div2 is unchanged.
