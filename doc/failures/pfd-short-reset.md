# Reset path with a single NAND broke the pump's charge curve

To bring the up and dn pulses down from about 335 ps, the NAND and two inverters in the reset path were replaced by one wide NAND driving rstb. The pulses in lock fell to about 255 ps (tt, 1.2 V), but the charge per cycle in the detector-and-pump bench was no longer a straight line through the offsets swept. It changed by only 0.6 fC between -30 and +30 ps and then jumped by 1.8 fC between +30 and +50 ps, so the fitted slope came out at 31 uA against 19 uA. Neither output showed extra pulses and neither pulse fell below 240 ps, so the fault lies in the pump's switch drive, which expects qbu and qbd to stay low for about 160 ps. We kept the three-stage reset path and left the pulse width at about 335 ps until the switch drive is reworked.

Once the pump had its own switch latches (cpump-overlap-split.md), a single wide NAND in the reset path gave straight charge lines, and the pulses are now about 250 ps at tt.
