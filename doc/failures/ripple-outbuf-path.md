# Ripple: outbuf on the raw supply

The ripple bench takes its edges at clk_out, after outbuf drives the 100 fF spine. outbuf ran from vdd, and its delay moves with the supply like any CMOS buffer. With 10 mV at 40 MHz on outbuf's supply alone, the bench read 9.9 ps p-p at ss_hot (band 5 at 804 MHz, rail 0.816 V), close to the whole 12 ps of the row. The architecture's budget for this row had no line for outbuf.

## Fix

outbuf now runs from a local supply vob, filtered from vdd by about 200 ohm of rppd and 310 pF of NMOS gate (60 ns, a corner near 2.7 MHz). Every stage of the cell is on vob, because each of them sits on the clk_out path. The spine driver was sized for 80 ps at ss_hot straight from vdd and keeps a wide margin on vob.

| corner | rise (20 to 80 %) | fall | duty cycle | runts |
|---|---|---|---|---|
| tt | 29.2 ps | 27.7 ps | 51.8 % | 0 |
| ss_hot | 40.3 ps | 39.0 ps | 52.8 % | 0 |
| ff_cold | 21.6 ps | 20.8 ps | 51.2 % | 0 |

These come from the outbuf bench on the schematic (signoff sim, bench outbuf, one run a corner). Note that the bench gates the clock after 4.5 ns, before vob has settled to its drop, so its edges are taken with vob close to vdd. A scratch deck at ss_hot (not a sign-off bench) ran outbuf ungated at 1 GHz into 100 fF for 400 ns: vob settled at 1.067 V, 73 mV below vdd, and the edges were 49.4 ps rising and 47.1 ps falling (20 to 80 % of vdd). clk_out swings to vob. The outbuf share of the ripple bench, where vob has settled, is listed with the other shares in ripple-bench-cost.md.
