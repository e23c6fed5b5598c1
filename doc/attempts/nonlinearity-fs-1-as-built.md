# Nonlinearity at fs, attempt 1: the clamp as built

With the clamp at about 2.5 mA of net current, the channel at fs (2.70 mA/V) reaches the clamp at about ±1 V, so the one-volt operating points of the linearity bench lie on the knee. The bench checks its ramp against those points and refuses the sweep when they differ by more than 10 µA.

Change: none beyond the clamp as built (D nodes at 3.2 pF, detectors L = 8 µm).

Run: `signoff sim signoff/stim.toml linearity --corner fs`, extracted core.

Figure: no value. The sweep departs by 20.9 µA from the operating point at −1 V. In the sweep the clamp enters late and overshoots (2.569 mA against 2.505 mA at DC at +1 V with IBIAS 7% low, where the knee lies at 0.93 V) and leaves late, because D slews about 1.1 V on 3.2 pF.
