# Overload step, attempt 4: replica limiter inside the op-amp loops

The limiter is a leaf of its own (stim_limit). A 1/240 replica of each half of stim_gm hangs from VP or VN through its own 2 of 11 strings, and its zero-drive gate levels come from two small loops of its own (MZN, MZP) on strings from both drives. Each half has two comparison nodes, one per sign of its net current, each pre-biased by a clamp device just off its injector. The half on VP drives A1's inverting input, which now sits behind a 50 kΩ resistor (RL) in A1's feedback path. The half on VN drives A2's summing node. The threshold is 2.75 mA of net half current at fs.

Change: stim_limit as built in this commit, 50 fF on the half-N comparison nodes and 7 pF on the half-P nodes. With 50 fF on both halves the A2 loop oscillates in the clamp (the summing node swings between 1.2 and 3.1 V), and the bench refuses a figure.

Run: `signoff sim signoff/stim.toml overload_step --corner fs -j 2`, extracted core, other leaves schematic.

Figure: 3.72 mA to VDD and 3.50 mA to VSS (4.42 and 4.24 mA without the limiter), settled at 2.51 mA.

The step to VSS is held by A1 itself: the limiter pulls A1's inverting input to VSS, the input pair starves and VP stops. The step to VDD is not held at the threshold, because A1's inverting input would have to rise to VIN, which is the rail. The pMOS injector runs out of drain voltage about 50 mV below VDD, and with both inputs at the top of its common-mode range A1 leaves VP at 4.2 V, where half N would carry about 3.3 mA. The peak on both rails comes from half P, whose 7 pF node acts about 0.3 µs after the threshold.
