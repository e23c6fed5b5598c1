# Overload step, attempt 1: the net-current gate clamp alone

The clamp in stim_gm compares each half's net current (1/120 copies) with a 21 µA copy of IBIAS on a high-impedance node D with 3.2 pF, and a long detector drives the clamp device on the strong gate. At DC with VIN at a rail it holds 2.59 to 2.68 mA at ss, tt, ff and sf and 2.84 mA at fs with IBIAS 5% high, and it settles after a step without ringing.

Change: the clamp as built (detectors L = 8 µm, clamp ratios 1:2 and 1:4, 40 × 40 µm MIM on each D node). A variant added a weak follower on each D node (gate on VCP or VCN) to hold it nearer the detector's threshold at rest.

Run: `signoff sim signoff/stim.toml overload_step --corner fs`, extracted core. The variant ran on the same deck with the follower added to the netlist.

Figure: 4.51 mA at fs (4.35 mA with the follower, which held D only 0.12 V off its rail). At rest D sits near a rail, about 1.1 V from where the detector conducts, and it crosses that on 3.2 pF with a few µA of surplus copy current, so the clamp acts about 0.6 µs after the step, when the current already passes 4 mA.
