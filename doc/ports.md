# Cell ports

Every cell is an ngspice subcircuit in circuits/, one a file, with its ports in the order given here. Digital levels are full-swing vdd (1.14 to 1.26 V) unless the table says otherwise, and every cell returns to vss. Only ring runs from rail. The control range of vctrl and rail is 0.65 to 0.90 V at VDD 1.14 V. Calibration locks the loop at 0.77 to 0.87 V at tt, ss_hot and ff_cold, and at 0.74 to 0.86 V at the five crossings of doc/crossings.md, where the presets follow vbg (lock_point bench runs outside CI; ring, lvlshift and div2 extracted, the other blocks schematic).

## refbuf

| port | direction | level or range | function |
|---|---|---|---|
| in | in | 0 to vdd, 50 Ω source | reference, 50 MHz |
| out | out | vdd | refclk to pfd, lockdet, outbuf's ref input and the sequencer clock |
| vdd, vss | supply | | |

## pfd

| port | direction | level or range | function |
|---|---|---|---|
| ref | in | vdd | refclk |
| div | in | vdd | feedback from divchain |
| up, upb | out | vdd | up pulse and its complement, to cpump and lockdet |
| dn, dnb | out | vdd | dn pulse and its complement, to cpump and lockdet |
| vdd, vss | supply | | |

## lockdet

| port | direction | level or range | function |
|---|---|---|---|
| up, dn | in | vdd | pfd outputs |
| ref | in | vdd | refclk |
| wide | out | vdd | high for one reference cycle after a PFD pulse wider than the threshold (0.6 to 1.5 ns); moves on the falling edge of ref (doc/lockdet.md) |
| vdd, vss | supply | | |

## cpump

| port | direction | level or range | function |
|---|---|---|---|
| up, upb, dn, dnb | in | vdd | pfd outputs |
| out | out | 0.65 to 0.90 V | pump current into vctrl |
| ic0 to ic6 | in | vdd | icode[6:0], 0.25 µA a step, codes 32 to 100 in use |
| ibias | in | current, sunk | 4 µA of the form vbg/R_b from bias |
| hold | in | vdd | high tristates the pump |
| vdd, vss | supply | | |

## bias

| port | direction | level or range | function |
|---|---|---|---|
| en | in | vdd | high turns on vbg and both currents; low leaves every device off |
| vbg | out | 0.57 to 0.63 V over the corners and crossings | a PMOS less an NMOS threshold, scaled by a ratio of rppd units; at most 1% over 1.14 to 1.26 V at the sign-off corners |
| ibias_cp | out | current, sunk | pump bias, about 4 µA at tt |
| ibias_reg | out | current, sunk | regulator bias, five times ibias_cp |
| vdd, vss | supply | | |

## lpf

| port | direction | level or range | function |
|---|---|---|---|
| vctrl | inout | 0.65 to 0.90 V | pump output node with C2 (5.8 pF), drives the regulator's vref |
| c1 | inout | 0.65 to 0.90 V | C1 (180 pF) behind R (4.5 kΩ), held by presets during calibration |
| vss | supply | | |

## presets

| port | direction | level or range | function |
|---|---|---|---|
| c1 | out | 0.75, 0.82 or 0.89 V | drives C1 while en is high; off leakage below 0.5 nA at 125 °C |
| vbg | in | from bias | reference of the tap ladder |
| sel0, sel1 | in | vdd | 00 low, 01 middle, 10 high tap; 11 is taken as 10 |
| en | in | vdd | high holds c1 at the selected tap |
| vdd, vss | supply | | |

## regulator

| port | direction | level or range | function |
|---|---|---|---|
| vref | in | 0.65 to 0.90 V | vctrl |
| rail | out | 0.65 to 0.90 V, 1.5 to 5 mA | the ring's supply, a copy of vref within 20 mV |
| en | in | vdd | high turns the OTA and pass device on |
| ibias | in | current, sunk | ibias_reg from bias |
| vdd, vss | supply | | |

## ring

| port | direction | level or range | function |
|---|---|---|---|
| rail | supply | 0.65 to 0.90 V | the ring's inverters |
| band0 to band2 | in | vdd | band[2:0], decoded to seven MIM capacitors a node from an RC-filtered local supply |
| p0, p1, p2 | out | 0 to rail | the three ring phases |
| vdd, vss | supply | | vdd feeds the band decoder only |

## lvlshift

| port | direction | level or range | function |
|---|---|---|---|
| p0, p1 | in | 0 to rail | two ring phases |
| out, outb | out | vdd | full-swing clock and its complement, duty cycle 50 ±5% |
| rail | in | 0.65 to 0.90 V | reference for the input stage |
| en | in | vdd | high runs the shifter; low cuts its local supply and clamps the inputs, so out rests low |
| vdd, vss | supply | | vdd reaches the shifter through a header and a local RC filter |

## div2

| port | direction | level or range | function |
|---|---|---|---|
| in | in | vdd, up to the ring's highest frequency | lvlshift output |
| en | in | vdd | high runs the flop; low holds it with out high while the clock is stopped low |
| out, outb | out | vdd | half rate, to divchain and prescaler |
| vdd, vss | supply | | |

## div23

| port | direction | level or range | function |
|---|---|---|---|
| in | in | vdd | clock from the previous cell |
| modin | in | vdd | mode input from the next cell |
| p | in | vdd | divide by 3 in this cycle when high |
| out | out | vdd | clock to the next cell |
| modout | out | vdd | mode output to the previous cell |
| vdd, vss | supply | | |

## divchain

| port | direction | level or range | function |
|---|---|---|---|
| in | in | vdd | div2 output |
| p0 to p3 | in | vdd | P = 6 to 10, so N = 2P |
| out | out | vdd | feedback to pfd |
| vdd, vss | supply | | |

## prescaler

| port | direction | level or range | function |
|---|---|---|---|
| in | in | vdd | div2 output |
| en | in | vdd | counts while high, holds while low |
| clr | in | vdd | high clears q |
| q0 to q3 | out | vdd | count of div2 edges; q3 clocks the sequencer's upper counter bits |
| tick | out | vdd | divide-by-16 of in that neither en nor clr stops, for the loss-of-reference detector |
| vdd, vss | supply | | |

## outbuf

| port | direction | level or range | function |
|---|---|---|---|
| in | in | vdd | lvlshift output |
| ref | in | vdd | refclk, passed while bypass is high |
| gate | in | vdd | high lets the clock through; a latch clocked by the output clock makes it glitch-free |
| bypass | in | vdd | high selects ref |
| out | out | vdd, edges below 80 ps | clk_out into the 100 fF spine |
| vdd, vss | supply | | |

## pll

The top level joins the cells as the block diagram of the README shows. Its ports are the IP's pins. The sequencer (rtl/sequencer.sv) drives every control input and reads q0 to q3, tick and wide.

| port | direction | level or range | function |
|---|---|---|---|
| ref_in | in | 0 to vdd | 50 MHz reference |
| clk_out | out | vdd | clock to the 100 fF spine |
| refclk | out | vdd | buffered reference, the sequencer clock |
| p0 to p3 | in | vdd | divchain's P |
| band0 to band2 | in | vdd | ring band |
| ic0 to ic6 | in | vdd | pump code |
| hold | in | vdd | pump tristate |
| en | in | vdd | enable of bias, regulator, lvlshift and div2; low is power-down |
| psel0, psel1, pen | in | vdd | presets select and enable |
| cnt_en, cnt_clr | in | vdd | prescaler enable and clear |
| q0 to q3, tick | out | vdd | prescaler count and tick |
| gate, bypass | in | vdd | outbuf controls |
| wide | out | vdd | lockdet flag |
| vdd, vss | supply | | |
