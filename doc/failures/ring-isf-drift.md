# Ring: kick shifts lost in the slow drift of the period

The first sensitivity run fitted the edges of one kicked transient as a straight line in the edge index plus one step a kick. At ss_hot, band 6, the edges left that fit by 1.4 to 2.5 ps, several times the shifts themselves (up to 0.8 ps for 2 fC). The period was still rising by about 0.1 ps every ten cycles after 100 ns. The off band capacitors leave their bottom plates floating on the switch junctions, and these nets charge from about 40 mV to 120 mV over the run, which moves the load on each ring node.

A cubic drift term in the fit did not help. The kicks were placed at phases that rise with time, so a smooth change of the shift with phase could pass for drift, and the shifts moved by several hundred femtoseconds with the start of the fitted window. Scrambling the order of the phases left jumps of several hundred femtoseconds between kicks of neighbouring phase.

## Fix

The kicked run is now compared with the same run without kicks, edge by edge, so the drift drops out of the difference. The kicks are placed from the quiet run's own edges, which makes their phases exact. The spread of the difference over the settled edges between two kicks is printed as ring_isf_fit_residual_fs (0.66 fs at tt, 0.76 fs at ss_hot and 0.31 fs at ff_cold) and must stay under a quarter of the largest shift.
