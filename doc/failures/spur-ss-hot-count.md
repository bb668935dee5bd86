# Ring count too long at ss_hot

At ss_hot band 4 runs at only 583 MHz with vref at 2/3 of vdd, so 40 cycles after 80 ns did not fit in the 150 ns run and the gain measurement stopped with no figure. We now count 30 cycles from 60 ns in a 130 ns run, which leaves room down to about 430 MHz. The two halves of the count agree within 0.2 % at all three corners, so the regulator has settled by 60 ns.

After the regulator's rail decap grew to about 450 pF the ss_hot count drifted by 0.4% between its halves, so the run stopped again. The count now starts at 130 ns in a 220 ns run.
