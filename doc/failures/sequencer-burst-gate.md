# Sequencer: PLL clock on clk_out with locked low

The gate flop followed locked_reg one cycle late. While lor is set, both are masked at the output, but a reference that returns for exactly three edges lets the sequencer clear locked_reg and acknowledge lor on the third edge, with the gate flop still set. lor then fell in the tick domain after the reference had gone again, and the PLL clock reached clk_out with locked low, the pump on hold and nothing to close the gate until lor was set again.

The logic case reference_bursts loses the reference while locked at N = 16 and brings it back for a few edges, 2, 3 and 4 in the bench of commit 71e6f5a and 3 and 4 now. On the RTL of 736fa1f (bench of commit 71e6f5a, model) the burst of three edges put the PLL clock on clk_out for 41 cycles with locked low. The bench now checks the priority of clk_out in every cycle of every case, and with that check the same RTL also showed one cycle of PLL clock after locked fell at each loss of lock, in seven of the earlier cases.

## Fix

The gate flop is now written in the same process as locked, from the value that locked takes on the same edge, so the gate closes on the edge on which locked falls. reference_bursts and every other case pass the every-cycle check.
