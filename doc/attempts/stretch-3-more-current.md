# Stretch nonlinearity, attempt 3: more current, 1.5 times the width

Raising the quiescent current lowers the swing needed for 2 mA without pushing the weak device towards weak inversion. A first try at the old width and 1.2 mA per half gave 6.7 µA over a sweep that reached only 1.73 mA at ff, because the transfer fell below 2 mA at 1 V. The pair was therefore widened as well.

Change: output pairs at 1.5 times the width (nMOS 420 µm, pMOS 1160 µm), 1.2 mA per half from the same replicas (now 1/60), attenuators tapped at 2 of 11 units. The cascodes, L = 2 µm and the replica reference current stay. The quiescent current at tt rises to about 3.7 mA, against 4 mA.

Runs: the same hand-written sweep at ff gave 13.3 µA (0.66 %). With the drive clamp and the CMFB changes in place, `signoff sim signoff/stim.toml linearity --corner C`, schematic, gave 0.45 % (tt), 0.40 % (ss), 0.65 % (ff), 0.61 % (sf) and 0.44 % (fs).

Figure: 0.65 % at ff, which meets the stretch row on the schematic. This is the design that was drawn; the extracted figures are in the README.
