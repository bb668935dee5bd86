# Regulator: top of the range at 1.14 V

At 1.14 V with vref = 0.90 V the rail sat 72 mV above vref with the 180 ohm stand-in, and 108 mV above it with the real ring at band 0 (4.4 mA at 1.0 V, tt). Both OTA input transistors were in triode. The PMOS mirror (L = 1 um) needed 0.61 V of Vsg, which put d1 at 0.53 V, level with the tail node, and the OTA had no gain left. The mirror is now 720/0.5 um (Vsg near 0.5 V) and the pass device is twice as wide (2400 um), which lifts the gate to about 0.65 V and leaves d1 0.12 V above the tail. With the real ring as load the rail now stays within 12 mV of vref from 0.65 to 0.90 V at tt, ss_hot and ff_cold.
