# Regulator: top of the range at 1.14 V

At 1.14 V with the 180 ohm ring stand-in (5 mA at 0.90 V) the rail sits 72 mV above vref at vref = 0.90 V, while it is 7 mV at 0.65 and 0.78 V. The pass gate has to drop to about 0.5 V, and the output-side input transistor of the OTA leaves saturation, so the OTA gain collapses. This is not fixed yet. A wider pass device raises the gate voltage at 5 mA, and a real ring load (less than 5 mA at 0.90 V) may also relieve it.
