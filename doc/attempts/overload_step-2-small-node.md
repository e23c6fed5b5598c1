# Overload step, attempt 2: a smaller comparison node

The delay of attempt 1 is the slew of the D nodes, so the node capacitance was cut.

Change: the MIM on each D node from 40 × 40 µm (3.2 pF) to 20 × 20 µm (0.8 pF), the rest as in attempt 1.

Run: the overload_step deck at fs with the extracted core and the capacitors altered in its netlist (step to VDD and to VSS).

Figure: 4.36 mA to VDD and 4.26 mA to VSS (3.78 mA on the schematic with the first, stronger detectors). The clamp loop then rings at about 2.5 MHz, and the step to VSS still moves 43 µA over the last 0.5 µs, so the bench gives no figure. The loop's crossover rises as the node shrinks, into the gate poles of the output devices.
