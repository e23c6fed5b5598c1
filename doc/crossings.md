# Crossings

Every bench of the channel was run once at the crossings that the specification's ranges allow, on top of the five corners of the sign-off. `make crossings` runs them through signoff/crossings/stim.toml, which adds three corners to the channel's configuration; the run is not part of CI. The crossing bench of CI keeps the common-mode case at ss_rlow and ff_rhigh as a row (cm_error_crossings).

| Corner | Devices | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss | ss | 4.5 V | 0 C | high |
| ff_low | ff | 4.5 V | 85 C | low |
| ss_rlow | ss | 4.5 V | 0 C | low |
| ff_rhigh | ff | 5.5 V | 85 C | high |

Slow and cold is the sign-off corner ss itself. trim and wake ran two mismatch samples at each crossing, the other benches the nominal case only, so the rows over mismatch of pair, trim_dac and drive_error have no figure here. The rows at IBIAS ±5% and the eight latch starts of no_dvdd ran at every crossing.

## Results

Figures from one `make crossings` run (12 min 50 s, 87 CPU-minutes) on this design, with stim_core extracted from its layout and the other leaves as schematics, after the benches were made to find their own inputs for ±2 mA and the bench's IBIAS source was cascoded to give 10 µA. Worst value over the four corners, with where it fell. Failures are kept as they came.

| Bench | Row | Limit | Worst | Where |
|---|---|---|---|---|
| linearity | nonlinearity | ≤ 1.5 % | 3.25 % (missed) | ss_rlow (2.85 % at ss) |
| linearity | nonlinearity_stretch | ≤ 0.75 % | 3.25 % (missed) | ss_rlow; 0.77 % at ff_low |
| linearity | transfer_knee | ≥ 0.9 | 0.301 (missed) | ss_rlow (0.357 at ss) |
| linearity | one_volt_current | ≥ 2 mA | 2.16 mA | ff_low |
| operating_point | cm_error | ≤ 20 mV | 13.8 mV | ff_rhigh |
| operating_point | headroom | ≥ 0.1 V | 0.188 V | ff_low |
| operating_point | headroom_range | ≥ 0.1 V | 0.029 V (missed) | ss (0.098 V at ff_low) |
| operating_point | cm_error_bias | ≤ 20 mV | 96.1 mV (missed) | ss, IBIAS 5% high |
| operating_point | headroom_bias | ≥ 0.1 V | 0.168 V | ff_low, IBIAS 5% high |
| overload | overload | ≤ 3 mA | 2.69 mA | ff_rhigh |
| overload_step | overload_step | ≤ 3 mA | 3.32 mA (missed); no figure at ff_rhigh | ss; at ff_rhigh the step to VDD had not settled by the end of the run |
| no_dvdd | dvdd_absent | ≤ 1 µA | 82.0 µA (missed) | ff_rhigh, PD and SHORT latches awake and open, trim latches set |
| cmfb_loop | cmfb_phase_margin | ≥ 50° | 57.1° | ss_rlow |
| cmfb_loop | cmfb_stability | ≥ 45° | 57.1° | ss_rlow |
| cmfb_loop | cmfb_stability_bias | ≥ 45° | no figure (missed) | ss, IBIAS 5% high: the nMOS replica loop is railed |
| drive_loop | drive_stability | ≥ 45° | 77.1° | ff_low |
| drive_loop | drive_stability_bias | ≥ 45° | 75.8° | ff_low, IBIAS 5% low |
| quiescent | quiescent_current | ≤ 4 mA | 3.67 mA | ff_rhigh |
| powerdown | powerdown_current | ≤ 2 µA | 0.038 µA | ff_rhigh |
| trim | offset_trimmed | ≤ 5 µA | 1.14 µA | ss, sample 2 |
| wake | wake_time | ≤ 20 µs | 15.7 µs | ss |
| wake | wake_glitch | ≤ 20 µA | 3.25 µA | ss |
| wake | wake_glitch_mismatch | ≤ 20 µA | 10.7 µA | ff_rhigh, sample 2 |
| biphasic | net_charge | ≤ 1 % | 0.121 % | ss_rlow |
| pair | net_charge (pair bench, nominal) | ≤ 1 % | 0.121 % | ss_rlow |
| channel | channel | ≤ 15 % | 0.151 % | ss |
| model | model_agreement | ≤ 2 % | 3.62 % (missed) | ss_rlow (2.77 % at ss, 1.77 % at ff_low) |
| drive_error | drive_error | ≤ 2 mV | 0.82 mV | ff_low |
| short_switch | short_on_resistance | ≤ 50 Ω | 28.3 Ω | ff_low |
| trim_dac | DNL, nominal | ≤ 0.5 LSB | 0.0007 LSB | ff_low |
| opamp | opamp_follower_margin | ≥ 45° | 76.1° | ff_low |
| bias | bias_copies | ≤ 5 % | 8.14 % (missed) | ff_rhigh |

The crossings add no failure of a kind that the five corners do not show. The rows that miss here miss at ss or sf as well and are in signoff/pending: the clamp's knee inside the range at slow devices and cold (nonlinearity, transfer_knee, model_agreement, worst at ss_rlow because the low passives lower the clamp's reference further), the pMOS cascode at ±1 V, the nMOS replica loop at IBIAS + 5%, the clamp on a step, the latches without DVDD and the bias copies. ff_low, the fast devices on the low supply, is the worst case of several margins that still hold (headroom 0.188 V, one_volt_current 2.16 mA, the op-amp loops 77°).

The common mode at zero drive, the case that first failed at ss_rlow (30 mV) and ff_rhigh (41 mV), reads 12.5 mV and 13.8 mV here, and is a row of CI at those two crossings.
