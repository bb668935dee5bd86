# Loop: numerical charge set the settling run's static error

In lock the pump's net charge per cycle is zero, so the settling run should end near the static phase error of the detector-and-pump bench at the same code. It did not. On 736fa1f the tt settling run ended at +30.5 ps (icode 56, vctrl 0.866 V), where the pump bench gives −2.3 ps, −3.2 ps with the loop's loads and lockdet, and −8.3 ps with an ideal fb edge. The loop bench at 027c95a (`signoff sim signoff/coreclock.toml loop --corner C`, extracted ring, level shifter and div2) ended at −45.4, −28.9 and −39.9 ps at tt, ss_hot and ff_cold.

## Cause

The settling deck ran with the default step control (trtol 7, reltol 1e-3, chgtol 1e-14) and a 1 ns ceiling. Around the reset pulse the pump's output current swings by up to ±50 µA in spikes 20 to 30 ps wide, and each spike carries a few fC, far below chgtol. The step control therefore did not see them and took steps of about 60 ps through the pulses.

We measured the error with open-loop copies of each corner's settling deck. The stand-in's run input was held low, so fb stays at the reference frequency with its edges at a fixed offset, the pump was released as in the bench, and a 0 V source between pump and filter gave the charge of each cycle. Each copy ran 8 cycles after release, and the table gives the steady value or the spread over the last 7. The pump bench's tolerances (trtol 1, reltol 1e-4, chgtol 1e-16) serve as the reference. The last column uses the transistor step deck's step control (default tolerances, 20 ps ceiling) on the same circuit.

Net charge delivered to the filter in one cycle, fC:

| corner, icode | phase error at fb | default, 1 ns ceiling | pump bench's tolerances | step guide | default, 20 ps ceiling |
|---|---|---|---|---|---|
| tt, 53 | −20.4 ps | +0.66 (+1.43 in one cycle) | −0.380 | −0.379 to −0.395 | −0.392 |
| tt, 53 | +24.6 ps | −0.03 to +0.37 | +0.501 | +0.486 to +0.497 | +0.499 |
| ss_hot, 58 | −53.8 ps | +0.85 | −0.945 | −0.943 | −0.942 |
| ss_hot, 58 | −8.8 ps | +1.07 | −0.200 | −0.196 | −0.177 |
| ff_cold, 50 | +0.1 ps | −0.13 to +0.29 (+1.91 in one cycle) | +0.059 | +0.038 | +0.073 |
| ff_cold, 50 | +45.2 ps | +1.42 | +1.058 | +1.05 | +1.02 to +1.11 |

The default control was off by 0.14 to 1.8 fC a cycle, 10 to 120 ps at these pump currents. At ss_hot it even gave the wrong sign, and at tt the charge fell between −20 and +25 ps where it should rise, so the loop had no single zero to settle to. The reference runs put the zeros at −1.0 ps at tt and, extrapolated from two points, at +3.3 ps at ss_hot and −2.5 ps at ff_cold. With icode 56 at tt the default control gave the same picture (+0.66 fC at −20 ps, +0.02 to +0.41 fC at +26 ps). We did not rerun the deck of 736fa1f, so its +30.5 ps is explained by the same error only in kind.

The transistor step deck's 20 ps ceiling stays within 0.025 fC of the reference in these runs, and up to 0.05 fC in single cycles at ff_cold. A rerun of the tt step deck at a 10 ps ceiling moved step_error_pct by 0.02 points (failure note 'Loop bench: cost of the transistor run', section '10 ps ceiling'), so that deck is left as it is.

## Fix

The settling deck now carries a step guide, a PWL source on a 1 Mohm load with a corner every 20 ps for 1.6 ns after each reference edge. Each corner is a breakpoint, and the step is cut after each, so the pump's pulses are taken in steps of a few ps while the rest of the cycle still runs at up to 1 ns. The window holds the pulses at every corner: in lock they lie 0.3 to 1.0 ns after the reference source's edge at tt and 0.4 to 1.3 ns at ss_hot. With the guide the charge stays within 0.021 fC of the reference (table). A 40 ps spacing would save a quarter to a third of the time but left 0.27 fC at ff_cold, and the pump bench's tolerances over the whole run cost about 15 CPU s a cycle (a tt run stopped after about 100 cycles and 1421 CPU s), five to six times the guide.

## Result

The settling decks of the three runs above were rerun by hand with ngspice with the guide in place. The runs before are the bench's own. Both ran on the shared machine beside other simulations.

| corner | cycles | final error, ps | worst, ps | drift, ps | time points | CPU s |
|---|---|---|---|---|---|---|
| tt, before | 180 | −45.37 | −60.09 | −4.19 | 17883 | 245 |
| tt, after | 200 | −10.08 | −14.67 | +8.30 | 87052 | 553 |
| ss_hot, before | 340 | −28.87 | −38.98 | −4.87 | 32261 | 424 |
| ss_hot, after | 270 | −10.92 | −16.00 | +9.01 | 117089 | 1064 |
| ff_cold, before | 230 | −39.87 | −52.47 | +1.99 | 23565 | 311 |
| ff_cold, after | 210 | −11.45 | −15.85 | +7.69 | 91860 | 771 |

With the guide the error decays smoothly on the R·C1 tail, where before it wandered by ±5 ps from cycle to cycle and passed the drift test early. The run still ends as soon as the lock test passes, so the final error is the mean of the last 32 edges of a tail that is moving 8 to 9 ps across them (at tt the last edge is at −6.3 ps). The remaining −10 to −11 ps against the zeros of −1.0 to +3.3 ps comes from the lock test's 10 ps drift bound, not from the pump. The transistor step run places edge 0 at this final error, so it now starts about 10 ps off the loop's static error rather than 40 ps.

The whole loop bench with the guide (`signoff sim signoff/coreclock.toml loop --corner C`, same codes, tt and ss_hot side by side) repeated these settling figures within 0.6 ps, and the transistor step run, which places edge 0 at the settled error, gave:

| figure | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| settle_final_phase_error_ps | −45.37 | −10.08 | −28.87 | −10.37 |
| settle_cpu_s | 245 | 598 | 424 | 805 |
| step_first_phase_error_ps | −44.42 | −10.38 | −28.91 | −10.47 |
| step_error_pct | 3.52 | 1.83 | 2.81 | 2.01 |
| power_mw | 7.749 | 7.749 | 5.608 | 5.608 |
| step_cpu_s | 1156 | 906 | 1094 | 882 |
| locked | 1 | 1 | 1 | 1 |

The step comparison came closer to the model, which we take to come from the start nearer the loop's own static error, though that was not checked on its own. The step run's CPU time did not rise, and the difference lies within the machine's load. The ff_cold bench was not rerun.

The guide also moved the first edge after release at ss_hot, from 1278 to 1354 ps, while at tt it moved by 0.7 ps. We have not looked into why.

The settling run costs 1408 CPU s more over the three corners, 2388 s in place of 980 s.
