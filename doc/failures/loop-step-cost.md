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
