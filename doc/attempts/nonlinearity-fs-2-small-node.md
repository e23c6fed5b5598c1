# Nonlinearity at fs, attempt 2: a smaller comparison node

Change: the MIM on each D node from 3.2 pF to 0.8 pF (and to 0.2 pF as a second case), the rest as built.

Run: the linearity deck at fs with the extracted core and the capacitors altered in its netlist.

Figure: the ramp then agrees with the operating points within 9.3 µA (5.4 µA at 0.2 pF), and the row reads 0.525 % with a knee ratio of 0.957. Both cases ring after a step to either rail (attempt 2 of overload_step), so the clamp loop would not be stable, and 9.3 µA leaves no margin to the 10 µA check.
