# Overload step, attempt 5: a faster comparison node on half P

In attempt 4 the peak came from half P, whose comparison nodes carry 7 pF and act about 0.3 µs after the threshold, so those nodes were made smaller until the A2 loop no longer settled.

Change: CHP and CLP in stim_limit from 60 × 60 µm (7 pF) to 30 × 30 µm (1.8 pF), 20 × 20 µm (0.8 pF) and 12 × 12 µm (0.3 pF). The limiter keeps 0.8 pF.

Run: `signoff sim signoff/stim.toml overload_step --corner fs -j 2`, extracted core, other leaves schematic, once per size.

Figure: 3.56 mA with 1.8 pF (3.36 mA to VSS), 3.51 mA with 0.8 pF (3.17 mA to VSS), and no figure with 0.3 pF, where the step to VDD still moves by 7% over the last 0.5 µs (peak 3.42 mA).

The step to VDD stays the worse one. VP is not held there (attempt 4), so half N runs at about 3.3 mA and the electrode current follows half P, which reaches its limit about 0.1 µs late while A2 slews VN at 5 V/µs. A faster half P needs a comparison node that is fast for the step and slow in the clamped A2 loop, which a single capacitor cannot give.
