# Overload step, attempt 3: a smaller node with a weaker detector

Attempt 2 rang, so its loop gain was lowered with the node kept small.

Change: D nodes at 0.8 pF as in attempt 2, detectors lengthened from L = 8 to 16 µm.

Run: the overload_step deck at fs with the extracted core, both rails, netlist altered as stated.

Figure: 4.41 mA to VDD and 4.32 mA to VSS, and the step to VSS still rings (26 µA over the last 0.5 µs). A weaker detector needs a larger swing of D for the same clamp current, which gives back the time gained on the node.

A gate clamp cannot hold 3 mA here, because the op-amps take VP and VN to their limits within 0.5 µs and the output current passes 3 mA long before the clamp node has moved. The row needs the limiter inside the op-amp loops (a replica of each half driven from VP and VN with a pre-biased comparison node, injecting into A2's sum node and into a resistor in A1's feedback), with this clamp as the DC backstop.
