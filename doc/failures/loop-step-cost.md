# Loop bench: cost of the transistor run

The loop bench's transistor run (run 2) is the largest part of CI. In `.ci/run` on a clean clone held to two cores, it took 796, 739 and 1134 CPU seconds at tt, ss_hot and ff_cold, and the whole loop bench about 1070, 915 and 1400 CPU seconds with its block measurements, fit and settling run. The whole CI took 4621 s on the two cores.

## Larger time-step ceiling

The run uses `.tran 20p`, which also caps the time step at 20 ps. We reran the tt transistor deck of that CI run by hand, once as it was and once with the ceiling at 40 ps (`.tran 20p {tstop} 0 40p`), side by side on the same machine.

| figure | 20 ps ceiling | 40 ps ceiling |
|---|---|---|
| CPU seconds | 1024 | 816 |
| first phase error, ps | 241.6 | 233.9 |
| summed error of the ten count cycles, ps | 1176 | 2917 |
| step response against the model, % | 5.89 | 9.52 |
| supply power, mW | 8.374 | 8.381 |

The larger ceiling saved a fifth of the time but moved the count cycles' summed error by a factor of 2.5 and the model comparison by 3.6 points, so the edges are no longer resolved well enough for a ps-level comparison. The deck keeps the 20 ps ceiling.

## KLU solver

This ngspice defaults to the sparse solver, so we named KLU in the transistor deck (`.option klu`). On the first 40 ns of the tt deck alone it took 44 s of CPU in place of 58 s, most of it in the operating point. We then ran the whole loop bench at the three corners side by side (`signoff sim signoff/coreclock.toml loop --corner C`, schematic):

| corner | step CPU s, KLU | step CPU s, last CI | step error, KLU | step error, last CI |
|---|---|---|---|---|
| tt | 924.5 | 970.8 | 6.17% | 6.21% |
| ss_hot | 868.6 | 931.9 | 6.01% | 6.02% |
| ff_cold | failed | 1063.9 | none | 7.42% |

Over the whole run the saving was 5 to 7%, because the time goes into the device models rather than the matrix. At ff_cold the operating point failed with KLU (singular matrix at internal noise nodes of the PSP devices, then source stepping failed), where the sparse solver converges. The deck keeps the sparse solver.

## Looser current tolerance

Most of the deck's devices carry only leakage, so we tried abstol = 1e-10 in place of 1e-12 to end their Newton iterations sooner. The tt loop bench on the schematic (`signoff sim signoff/coreclock.toml loop --corner tt`, in a scratch checkout) gave a step CPU time of 901 s, a step error of 6.21% and 8.342 mW, against 924.5 s, 6.17% and 8.347 mW in the KLU run beside it. The 3% saving is within the spread between runs on a loaded machine, so the deck keeps the default tolerance.

## Step at the start of the count cycles

The count cycles and the step response were two spans of the run, ten reference cycles and then thirty. The phase step now moves every reference edge after edge 0, so the ten count cycles lie in the first ten cycles of the step's response, and the run is 750 ns in place of 950 ns. Each figure is taken as before, with these changes of window:

- The count and the ten cycles' sign test cover edges 0 to 10, as before. The test of the four cycles after the step now starts half a period after edge 0.
- The power is the mean over the last nine reference periods of the run, where the loop has taken the step up again, in place of the first nine after release.
- The reference was placed 400 ps ahead of the divider edge so that the count cycles' correction stood above the static error. The step now does that, so edge 0 is placed at the settling run's static error. The reference buffer's delay for that placement is read from a lone reference edge at 40 ns, while the pump is still on hold. The error at edge 0 came within 1 ps of the static error at every corner.
- The step response is counted from the error at edge 0, the one edge before the step, in place of the mean of the last three count cycles.

We ran `signoff sim signoff/coreclock.toml loop --corner C --out build/scratch/loop_C` at the three corners (extracted ring, level shifter and div2), against the clean-clone CI of 8dcdacb:

| figure | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| locked (settle_locked, count_ok, sign_ok) | 1 | 1 | 1 | 1 | 1 | 1 |
| step_error_pct | 5.77 | 3.52 | 4.76 | 2.81 | 7.62 | 3.48 |
| power_mw | 7.736 | 7.749 | 5.593 | 5.608 | 9.022 | 9.025 |
| error at edge 0 less the static error, ps | 287 | 0.9 | 238 | 0.0 | 304 | 0.2 |
| time points of the run | 48909 | 38639 | 47951 | 37879 | 49838 | 39367 |

The two tt decks, run side by side on one core each, took 901 CPU s before and 728 CPU s after.

The model's step response starts from a settled loop. Before, the step came ten cycles after the release, with the mean error of the last three count cycles still 41 to 83 ps off the static error and moving by 12 to 15 ps a cycle, and that remainder went into the comparison. We checked this by running the sampled model from each run's own start, an offset at release and the step at edge 11 for the runs of 8dcdacb. It then agreed with those runs within 3.23, 2.49 and 5.43%, and with the new runs within 3.48, 2.81 and 3.47%, so the lower figures come from the cleaner start, not from a coarser measurement. The power moved by 0.2%. Over the last nine periods the phase drifts by 54 to 64 ps, where the first nine after release closed 222 to 250 ps.

## 10 ps ceiling

The 40 ps ceiling showed that the count cycles' summed error follows the step size, so we also ran the tt transistor deck at half the ceiling. `make loop-fine` reruns the step deck of a tt loop bench run with `.tran 20p {tstop} 0 10p` (benches/loop_fine.py, outside CI) and evaluates both runs with the bench's own code. We ran it on the tt run of 027c95a (`signoff sim signoff/coreclock.toml loop --corner tt`, extracted ring, level shifter and div2, band 5, icode 53). The two runs were made about 30 minutes apart on the shared machine, so the CPU times are only a rough guide.

| figure | 20 ps ceiling (CI) | 10 ps ceiling |
|---|---|---|
| CPU seconds | 1156 | 1929 |
| time points | 38638 | 75028 |
| first phase error, ps | −44.42 | −45.51 |
| summed error of the ten count cycles, ps | −9200 | −9688 |
| step_error_pct | 3.524 | 3.547 |
| power_mw | 7.749 | 7.745 |
| count_ok, sign_ok | 1, 1 | 1, 1 |

The step comparison moved by 0.02 points and the power by 0.06%, so the 20 ps ceiling resolves the step response. The summed error of the count cycles moved by 5% (49 ps a cycle), which is far inside what count_ok and sign_ok test but would matter to a check that compares single count cycles at the ps level.
