# Regulator: supply rejection at 40 MHz

PSR at 40 MHz stays near -27 dB at 1.14 V and reached -29.8 dB at 1.2 V, against the specification's -30 dB. Opening the loop changed it by only about 1 dB, because the loop gain is close to one at 40 MHz. The open-loop feedthrough is the pass device's gds into the rail and a gate that follows vdd only to about 9%. Raising the rail decap from 200 to 400 pF gained less than 1 dB. This is not fixed yet. The candidates are a larger OTA current with a smaller R_z, which keeps the crossover and tightens the gate to vdd, and a longer pass device.
