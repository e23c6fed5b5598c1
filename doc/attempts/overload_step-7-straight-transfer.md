# Overload step, attempt 7: a limiter that keeps the transfer straight

The limiter of attempt 6 bends the transfer inside ±2.2 mA at ff: linearity at ff reads 0.964% (stretch 0.75%, 0.746% without the limiter) and a knee ratio of 0.897 against 0.9. At 85 C its threshold falls to about 2.5 mA of electrode current, and below the threshold the comparison nodes already move, because the clamp device that holds each node carries the reference less the replica's net current, and the injectors follow that node exponentially.

Change: the references raised from 2.75 mA / 240 to 1.5 times the 10 µA copy (MRH 12/4, MRL 53/1), the clamp levels' diodes MKHB and MKLB widened to 128 and 54 µm (about 1/170 of the clamps' density), so that each injector rests far below its knee, and the cascodes of the replicas on levels of their own (MKC, MKCB, MKD, MKDB), since they had shared the clamp levels. The half-P comparison nodes carry 1.8 pF, because with 0.8 pF the step to VDD at fs does not settle at this threshold.

Run: `signoff sim signoff/stim.toml linearity --corner ff -j 2` after each change, then overload_step at fs and ss, extracted core, other leaves schematic. Intermediate sizes of the references and of MKHB were run the same way (table). At 1.5 times with 0.8 pF on half P the step to VDD at fs rings to the end of the record (up to 2.86 mA over the last 0.5 µs), and at 1.4 times with 1.8 pF it still moves 12.8 µA over the last 0.5 µs against the 12.6 µA allowed.

Figure: 4.38 mA at fs (4.08 mA to VSS) and 3.56 mA at ss (3.48 mA to VSS), against 4.42 and 3.57 mA without the limiter. Linearity at ff reads 0.7498% with a knee ratio of 0.940. With the limiter's injectors disconnected the same deck reads 0.744%, so the limiter still costs about 0.005% there.

| References | Clamp-level diodes | Nonlinearity at ff | Knee ratio at ff |
|---|---|---|---|
| 2.75 mA / 240 | MKHB 2 µm | 0.964% | 0.897 |
| 1.1 × | MKHB 2 µm | 0.864% | 0.924 |
| 1.2 × | MKHB 2 µm | 0.818% | 0.933 |
| 1.1 × | MKHB 8 µm | 0.782% | 0.935 |
| 1.1 × | MKHB 32 µm | 0.761% | 0.938 |
| 1.3 × | MKHB 128 µm, own cascode levels | 0.751% | 0.939 |
| 1.5 × | MKHB 128 µm, own cascode levels | 0.7498% | 0.940 |

What the limiter gains on the step it gains from a comparison node that sits close to its injector and acts early, and that is what bends the transfer at 85 C. Once the transfer is straight, the limiter acts too late to matter on the step. The row stays out of reach with this structure.

The limiter was not kept. Sized as above it gained 0.04 mA on the step, and it cost 139 µA of quiescent current at tt, about 20° of A1's margin (drive_stability 52.6° at ff against 74.8°, opamp_follower_margin 51.3° at ff) and 0.1 mA of overload_mismatch at fs (2.695 mA). The channel keeps its gate clamp in stim_gm alone, and stim_limit, RL and the cell entries of attempts 4 to 7 are not in the project.
