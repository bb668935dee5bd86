# Regulator: bias noise on the rail

With the tail mirrored straight from the 20 uA input, the rail noise at 10 MHz was 9 nV/sqrt(Hz), against 5. The noise listing put the bias diodes and their mirror ahead of the input pair. The OTA mirror is not balanced in operation (the pass gate sits about 0.1 V from the diode node), so tail current noise is not cancelled at the output. A 21 kohm rppd and about 8 pF of NMOS gate now filter the tail gate, and the rail noise fell to 2.7 nV/sqrt(Hz) at tt.
