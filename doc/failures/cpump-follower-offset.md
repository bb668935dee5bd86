# Dummy follower offset grew at the top of the control range

The first dummy follower (input pair 4/0.5, loads 4/0.5) left the dummy node 6 mV below out at 0.79 V and 15 mV below at 0.9 V, because the input device on the diode side ran out of drain voltage. While both switches of a side are on, the PMOS switches then push more of the up current into the dummy, and the static phase error rose to 52 ps at 0.74 VDD and 69 ps at code 32 (tt, 1.2 V). Wider, shorter loads and a narrower input pair lifted the diode node, and the errors fell to 41 and 48 ps. The follower gain is still only about 12, so the offset still moves by about 80 mV per volt of out.
