# Ripple: outbuf on the raw supply

The ripple bench takes its edges at clk_out, after outbuf drives the 100 fF spine. outbuf runs from vdd, and its delay moves with the supply like any CMOS buffer. With 10 mV at 40 MHz on outbuf's supply alone, the bench read 9.9 ps p-p at ss_hot (band 5 at 804 MHz, rail 0.816 V), close to the whole 12 ps of the row. The architecture's budget for this row had no line for outbuf.

This is not fixed. The same cure as lvlshift is expected to work: a local outbuf supply filtered by an rppd of a few hundred ohms and a few hundred pF of NMOS gate, sized for outbuf's 0.1 to 0.2 mA into the spine. Note that clk_out then swings to the filtered level, some 40 mV below vdd.
