# Regulator: supply rejection at 40 MHz

PSR at 40 MHz was -29.8 dB at 1.2 V and -27 dB at 1.14 V, and the headroom fix (a wider mirror and pass device) made it worse, -25 dB at tt. An AC run showed the pass gate following vdd only to within 6 % at 40 MHz, and that residual times the pass gm (61 mS) carried about three times the current of the pass device's own gds. The gate is held to vdd through R_z and C_z, so R_z was lowered from about 350 to 130 ohm and C_z raised from 40 to 90 pF. The tail was raised to 1.6 mA to keep the loop gain and bandwidth, and the rail decap raised to 450 pF. The regulator bench now reads -32.6 to -33.7 dB over tt (1.14 and 1.2 V), ss_hot and ff_cold.
