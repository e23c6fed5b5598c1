# Overload step, attempt 6: a half-N node that is stable at ss

With 50 fF on the half-N comparison nodes (attempts 4 and 5) the step to VDD at ss never settles. At 4.5 V A1 works with both inputs at the top of its range, and the A1 loop closed through HIN oscillates in the clamp: HIN swings between 0.4 and 3.4 V, A1's inverting input between 3.6 and 4.45 V and VP between 3.33 and 3.73 V, and the electrode current between 2.2 and 2.9 mA to the end of the record.

Change: CHN and CLN from 5 × 5 µm to 20 × 20 µm (0.8 pF), 40 × 40 µm (3.2 pF), and 3.2 pF behind a 100 kΩ res_high_po in series on HIN. The limiter keeps 3.2 pF without the resistor.

Run: `signoff sim signoff/stim.toml overload_step --corner ss -j 2` and the same at fs, extracted core, other leaves schematic. The 0.8 pF and series-resistor cases ran on the ss and fs decks of those runs with the capacitors altered in their netlists, step to VDD only.

Figure: with 3.2 pF, 4.09 mA at fs (3.33 mA to VSS) and 3.52 mA at ss (3.22 mA to VSS), both settled. With 0.8 pF the step to VDD at ss still oscillates (3.47 mA peak, 2.40 to 2.60 mA over the last 0.5 µs). With the series resistor ss settles at 3.44 mA, but fs rings to the end (3.91 mA, 2.42 to 2.66 mA over the last 0.5 µs). Without the limiter the bench reads 4.42 mA at fs and 3.57 mA at ss.

The half-N loop must be slow to be stable where A1's input sits at the rail, and then it stops VP late on the fast corner. The row needs a limiter that does not close its loop through A1 at the top of A1's common-mode range.
