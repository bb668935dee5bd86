# divchain post script refused a whole run at 700 MHz

Once the post scripts checked that every table reaches the run's stop time within one part in a million, the divchain bench at ss_hot failed at 700 MHz with "time ends at 1.07343e-07, not at 1.07343e-07". The deck computes the stop time as 75 input cycles plus 0.2 ns and passes it to tran through $&stop, and ngspice writes that value into the command with six significant digits. The run therefore stopped 0.13 ps before the time the post script had computed, which is 1.3 parts in a million.

The tolerance in coreclock/waves.py is now 1e-5 of the stop time. That is still less than one 20 ps step of the longest run checked (0.82 us in the lock detector bench), so a table that stops short by a single row still fails. The 700 MHz table of that run then passed, and the divider passed at every rate swept.
