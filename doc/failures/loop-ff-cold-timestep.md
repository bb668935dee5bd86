# Loop: the settling run stops on its time step at ff_cold

`signoff sim signoff/coreclock.toml loop --corner ff_cold --out build/scratch/loop3/loop.ff_cold` stopped in run 1 with "Timestep too small; time = 8.61662e-08 ... trouble with node ref_in", before the release of hold.

Cause: ref_in is driven from the bench's 50 ohm source and loads only refbuf's input gates, so its time constant is a fraction of a picosecond. With trap integration and steps of up to 1 ns between edges, the solution rang on that node after the reference's edge at 85 ns at ff and -40 C.

Fix: both loop decks give ref_in 50 fF, the reference's route to the IP and its input pad. The settling deck of that ff_cold run, stopped at 200 ns, ran past 86.2 ns with the capacitor (exit 0) and stopped again at 86.2 ns without it (run by hand with ngspice in a copy of the run folder). The whole ff_cold loop with the capacitor has not been run here yet; the next full `signoff run` gives its figures.

Result: in `.ci/run` on a clean clone (2026-12-22), the loop bench locked at ff_cold on both runs, with step_error_pct 7.41 and 9.78 mW.
