# divchain at the corner crossings

The divchain bench passed at tt, ss_hot and ff_cold but failed at three crossings. At ff and 125 °C (1.14 and 1.26 V) divchain_ok was 0, and at ss, -40 °C and 1.14 V the operating point did not converge. The two faults have separate causes. The first was in div23 and the second in the bench.

## Fast and hot: coupling onto q_stage1

Only the ratios with range extension failed (P = 8, 9 and 10, with p3 high and p2 low). Their periods alternated between the ratio and a short one (8 and 4, 9 and 5, 10 and 6 input cycles), so the last cell toggled twice in some of its own cycles.

A trace of the P = 8 chain at ff, 125 °C, 1.14 V and 500 MHz showed the sequence in cell 2:

- On a rising clock2 edge q fell as expected and q_stage1 was left floating low, because q and p were both low.
- The cell's own modout rose about 60 ps later. The modout device (xnq2) sat next to q_stage1 in the swallow stack, and its gate capacitance lifted q_stage1 from 0 to 0.33 V.
- At ff and 125 °C this was enough to turn on xnq4, which drained the precharged q_stage2 from 1.14 to 0.55 V in 2 ns. q then rose while clock2 was still high.

Cells 0 and 1 see the same coupling, but their clock stays high for about one input cycle and q_stage2 does not drain that far in the time. Cell 2 is clocked at a quarter to a sixth of the input rate.

The fix swaps the two devices of the swallow stack, so that the p device (static) sits next to q_stage1 and the modout device at the bottom. With p low the modout edge then couples only onto q_stack3, behind a device that is off. In the same trace with the fix, q_stage1 stayed below 0 V and q_stage2 above 1.11 V over every high phase of clock2 at 500 and 700 MHz, and also at 250 MHz, where the high phase lasts up to 12 ns. Leakage alone therefore does not threaten the cell at these rates.

The chain's delay is set by cell 0's mode flop and the output buffer, which the swap does not touch. In hand runs of the bench's circuit with a DC start, the delay from the input (behind its 50 Ω source) to the output at 500 MHz and P = 6 was:

| corner | before | after |
|---|---|---|
| tt | 196.7 ps | 197.5 ps |
| ss_hot | 270.0 ps | 271.0 ps |
| ff_cold | 147.3 ps | 148.0 ps |

## Slow and cold: the bench's operating point

The bench started from a DC operating point with the clock low. In every cell q and modoutb then float, held only by leakage, and several stack nodes sit between two devices that are off. At ss and -40 °C these conductances are too small for the solver, and gmin stepping and source stepping both failed. With one chain instead of five, source stepping just converged.

The supply in the bench now ramps from 0 V in 0.1 ns, so the run starts from an operating point with every node at 0 V, as at power-up. The chains then leave their power-up state with up to three short periods. Over the eight corners below the last of these ended by input cycle 13. The post script now ignores output edges in the first 16 input cycles and checks the four periods after them. This is stricter than before, because a chain that did not start by itself would now fail. The run length stays at 68 input cycles.

## Attempts

| attempt | change | run | corner | result |
|---|---|---|---|---|
| 1 | none (reproduction) | `signoff sim build/scratch/crossings/crossings.toml divchain --corner C` | ff_hot_low, ff_hot_high | divchain_ok 0, P = 8, 9 and 10 alternate with short periods |
| 1 | none (reproduction) | same | ss_cold | operating point fails |
| 2 | swallow stack swapped | hand run of the bench's circuit, P = 8 to 10 | ff_hot_low at 250, 500 and 700 MHz, ff_hot_high at 500 and 700 MHz | every ratio passes |
| 2 | swallow stack swapped | same, operating point only | ss_cold | fails, as before |
| 3 | 1 TΩ from every node to ground (rshunt) | same | ss_cold | converges, which confirms the floating nodes. Not kept, because it adds a path inside the IP |
| 4 | weak keepers (0.15/0.5 µm) on q and modoutb | same | ss_cold, tt, ss_hot, ff_cold | converges and divides once started, but the delay grows by 9 to 14 ps. Not kept |
| 5 | keeper on q only | same | ss_cold | fails |
| 6 | keeper on q and a contention-free keeper on modoutb | same | ss_cold | fails |
| 7 | supply ramp from 0 V in the bench | same, and the sign-off runs below | ss_cold | converges, every ratio passes |

## Results

Every figure comes from the divchain bench on the schematic of div23 with the swapped stack, the supply ramp and the 16-cycle settling window. The crossings and the sign-off corners of the scratch configuration ran as `signoff sim build/scratch/crossings/crossings.toml divchain --corner C --out build/scratch/div/divchain.C`. The sign-off corners also ran as `signoff sim signoff/coreclock.toml divchain --corner C --out build/scratch/div/signoff.divchain.C`.

| corner | configuration | divchain_ok |
|---|---|---|
| ss_cold | crossings | 1 |
| ff_hot_low | crossings | 1 |
| ff_hot_high | crossings | 1 |
| ss_hot_bcs | crossings | 1 |
| ff_cold_wcs | crossings | 1 |
| tt | crossings | 1 |
| ss_hot | crossings | 1 |
| ff_cold | crossings | 1 |
| tt | sign-off | 1 |
| ss_hot | sign-off | 1 |
| ff_cold | sign-off | 1 |

Every ratio passed at 500 and 700 MHz in each run. The bench sweeps no rate below 500 MHz, so the 250 MHz case rests on the hand run alone.

## Swap taken back

With the swapped stack, `signoff run signoff/cases.toml` failed in the supply bench at ff_cold and 1.26 V. The model's divider deck (benches/model/dividers.sp) could not find its operating point ("Transient op failed, timestep too small"). The same generated deck run by hand with the earlier stack order converged, and with the swapped order it failed again, also with itl1 = 500. ff_cold at 1.26 V is a sign-off corner of every bench that holds divchain, so the swap was taken back and the fast and hot crossings stay a miss.

The bench mend stays. With the earlier stack order, the ramped bench gives divchain_ok = 1 at tt, ss_hot, ff_cold and ss_cold, and 0 at ff_hot_low (`signoff sim ... divchain --corner C --out build/scratch/divrev/divchain.C`, schematic). The table above belongs to the swapped stack.
