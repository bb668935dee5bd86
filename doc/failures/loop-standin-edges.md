# Loop: stand-in divider edges stepped over in the settling run

The settling run replaces ring, lvlshift, div2 and divchain with one stand-in that runs at the divider's rate (divider_standin in benches/standins.sp), so its time step may grow to 1 ns between edges. Two versions of the stand-in failed before the present one. Both were run at tt, band 5, icode 55, on the schematic.

- The first version integrated the phase with an XSPICE integrator. Its presence cut trtol from 7 to 1 for the whole circuit, and 590 ns of the run took 230 s of CPU. The phase is now kept elsewhere (see below), and `.option xtrtol=7` keeps the usual trtol with the XSPICE models that remain.
- The second version drew the divider output as a tanh of the integrated phase on an 8 fF wire load. That charge is below chgtol, so the step control never saw the edges and stepped over them in one 400 to 500 ps step. The PFD's divider latch then set on some falling edges of fb. Each of those gave a DN pulse of about 10 ns (24 mV off vctrl), and after 75 cycles the phase error still swung by ±1 ns. A 1 nF capacitor on the ideal output did not make the step control resolve the edges either.

The stand-in now drives an XSPICE d_osc from a control voltage equal to the fitted f(rail)/N. Its output goes through a dac_bridge with 60 ps edges. The bridge's edges are breakpoints, so each divider edge is resolved whatever the step. Every bridge and gate delay is set (1 ps and 60 ps), because XSPICE's default is 1 ns.
