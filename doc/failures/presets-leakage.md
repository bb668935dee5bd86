# Presets: c1 leakage at 125 C

The first presets block switched c1 onto one of three taps of a low-ohm VDD divider through 60 um PMOS switches. With en low the bench read 0.06 nA at tt but 11 nA at ss_hot, against 0.5 nA. The switch channels carried only about 30 pA each. The rest was junction leakage of the PMOS diffusions on c1, which scales with their width (about 47 pA per um of gate edge at 0.49 V reverse bias, 24 pA at 0.24 V). Widening the switches for faster settling raised it to 30 nA.

## Fix

A passive switch needs its width to reach a low source resistance, so the low resistance now comes from a loop instead. A follower (xota2) holds c1 at the selected tap, and only its class-AB output pair touches c1: xpo (2 um PMOS) and xno (4 um NMOS). With en low both gates are driven past their off level and the series devices xpe and xne open, so the channels sit at a negative gate-source voltage. What is left is the junction leakage of the two drains, and the NMOS drain partly cancels the PMOS one because they leak in opposite directions.

| corner | off leakage on c1, worst of 0.65 to 0.90 V | run |
|---|---|---|
| tt | 0.012 nA | presets bench, `signoff sim signoff/coreclock.toml presets --corner tt` |
| ss_hot | 0.18 nA | same, `--corner ss_hot` |
| ff_cold | 0.008 nA | same, `--corner ff_cold` |

A 1 um NMOS left 0.30 nA at ss_hot and a 2 um one 0.24 nA. Going further would need a bootstrapped well, which draws current with en low.
