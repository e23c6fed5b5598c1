# Stretch nonlinearity, attempt 2: twice the width at 1.0 mA

Mobility loss compresses each half by about θ·v²/(2·Vov0) at full scale, where v is the gate swing. At a fixed quiescent current a wider pair lowers Vov0 and, for the same 2 mA, the swing.

Change: output pairs at twice the width (nMOS 560 µm, pMOS 1560 µm), replicas set for 1.0 mA per half, attenuators tapped at 2 of 11 units to keep about 2.4 mA/V.

Run: a DC sweep of the whole channel at ff written for this attempt (not a committed bench), schematic, with the gate voltages and the four output currents saved.

Figure: 23.3 µA from the best-fit line over a sweep that reached 2.3 mA, about 0.76 % when scaled to 2 mA. At Vov0 near 0.28 V the weak device goes into moderate inversion before full scale, which adds a compressive term of its own, so the gain from the lower swing was mostly lost. Not kept.
