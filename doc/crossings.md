# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, on top of the five corners of the sign-off. `make crossings` runs them through signoff/crossings/stim.toml, which adds three corners to the channel's configuration; the run is not part of CI.

| Corner | Devices | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss | ss | 4.5 V | 0 C | high |
| ff_low | ff | 4.5 V | 85 C | low |
| ss_rlow | ss | 4.5 V | 0 C | low |
| ff_rhigh | ff | 5.5 V | 85 C | high |

Slow and cold is the sign-off corner ss itself. trim and wake ran their nominal case and two mismatch samples at each crossing, the other benches the nominal case only.

## Results

Figures from one `make crossings` run on the schematic of this design (drive clamp, 1.2 mA pairs, CMFB with its zero), before the core was drawn. Worst value over the four corners, with where it fell.

| Bench | Row | Limit | Worst | Where |
|---|---|---|---|---|
| drive_error | drive_error | ≤ 2 mV | 0.79 mV | ff_low |
| drive_loop | drive_stability | ≥ 45° | 78.0° | ff_low |
| linearity | nonlinearity | ≤ 1.5 % | 0.73 % | ff_low |
| linearity | nonlinearity_stretch | ≤ 0.75 % | 0.73 % | ff_low |
| linearity | one_volt_current | ≥ 2 mA | 2.18 mA | ff_low |
| linearity | cm_error | ≤ 20 mV | 41.0 mV (missed) | ff_rhigh |
| headroom | headroom | ≥ 0.1 V | 0.115 V | ff_low |
| overload | overload | ≤ 3 mA | 2.81 mA | ff_rhigh |
| cmfb_loop | cmfb_phase_margin | ≥ 50° | 61.0° | ss_rlow |
| quiescent | quiescent_current | ≤ 4 mA | 3.81 mA | ff_rhigh |
| powerdown | powerdown_current | ≤ 2 µA | 0.037 µA | ff_rhigh |
| trim | offset_trimmed | ≤ 5 µA | 1.31 µA | ff_low, sample 1 |
| wake | wake_time | ≤ 20 µs | 15.7 µs | ss |
| wake | wake_glitch_mismatch | ≤ 20 µA | 3.38 µA | ff_low, sample 1 |

Every block keeps working at every crossing. One own row was missed in this run: the output common mode at zero drive sat 30 mV from VMID at ss_rlow and 41 mV at ff_rhigh, against 20 mV (5.6 mV at ff_low, 12 mV at ss).

We halved the CMFB degeneration (600 kΩ to 300 kΩ), which doubles the CM loop's gain at DC while its zero keeps the margin (69.3° at ss in the CI run). The linearity bench was then run again at the three added corners with the drawn core extracted (`signoff sim signoff/crossings/stim.toml linearity --corner ss_rlow,ff_rhigh,ff_low --samples 0`):

| Corner | cm_error | Nonlinearity | Current at ±1 V |
|---|---|---|---|
| ss_rlow | 12.1 mV | 0.44 % | 2.28 mA |
| ff_rhigh | 14.8 mV | 0.64 % | 2.27 mA |
| ff_low | 10.4 mV | 0.73 % | 2.19 mA |

The row now holds at every crossing. The other benches were not run again at the crossings after the degeneration change and the drawing of the core.

The quiescent current at the typical corner is judged there only, but 3.81 mA at ff_rhigh shows how little of the 4 mA is left at fast devices on the high supply.
