# Loop: the settling run's detector started half set

With the step guide in the settling run (failure note 'Loop: numerical charge set the settling run's static error'), CI of ab5274f missed fitted_bandwidth (3.01 MHz) and fitted_residual (77.2%) at ss_hot. The settling run had slipped a cycle after release. The divider's error grew from 1354 ps to 9874 ps over seven cycles and then wrapped to −9090 ps, and vctrl fell by 46 mV in the first 60 ns, although the divider was late and the pump should have pumped up.

## Cause

The deck set no initial state in the detector, so the operating point decided its latches. A probe rerun of the ss_hot deck to 180 ns, with up and dn saved, showed dn rising at 5.85 ns, 1.2 ns before the first divider edge, as soon as the first reference edge set up. The reset then took that reference edge away, and from the first divider edge on, the detector held dn from each divider edge to the next reference edge. It read the 2 ns lag as an 18 ns lead. The pump is held until release, so nothing showed until then. Without the guide the first steps were coarser, and the latch settled the other way at every corner.

## Fix

benches/loop_settle.sp clears both detector flip-flops with `.ic` (qu and qd low, qbu and qbd high). The same probe then gave up from each reference edge to the divider edge, as it should, and vctrl rose after release. The transistor step run places the reference on a divider edge before release and was not changed; its figures at the three corners agreed with the model.
