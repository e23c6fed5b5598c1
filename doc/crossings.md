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

Figures from one `make crossings` run on commit f01b984 (6 min 49 s, 35 CPU-minutes), with stim_core extracted from its layout and its fingers merged, and the other leaves as schematics. That commit has the clamp on each half's net current, the cascoded bias copies and the pMOS cascode bias of XMB4 at 1.2 µm, but not yet the drive limiter. Worst value over the four corners, with where it fell. Failures are kept as they came.

| Bench | Row | Limit | Worst | Where |
|---|---|---|---|---|
| linearity | nonlinearity | ≤ 1.5 % | 0.840 % | ff_low |
| linearity | nonlinearity_stretch | ≤ 0.75 % | 0.840 % (missed) | ff_low |
| linearity | transfer_knee | ≥ 0.9 | 0.929 | ff_low |
| linearity | one_volt_current | ≥ 2 mA | 2.12 mA | ff_low |
| operating_point | cm_error | ≤ 20 mV | 16.6 mV | ss_rlow |
| operating_point | headroom | ≥ 0.1 V | 0.195 V | ss_rlow |
| operating_point | headroom_range | ≥ 0.1 V | 0.089 V (missed) | ss_rlow |
| operating_point | cm_error_bias | ≤ 20 mV | 17.1 mV | ss_rlow, IBIAS 5% high |
| operating_point | headroom_bias | ≥ 0.1 V | 0.180 V | ss_rlow, IBIAS 5% low |
| overload | overload | ≤ 3 mA | 2.52 mA | ff_rhigh |
| overload_step | overload_step | ≤ 3 mA | no figure (missed) | at every crossing the step to VSS had not settled by the end of the record |
| no_dvdd | dvdd_absent | ≤ 1 µA | 77.6 µA (missed) | ff_rhigh, PD and SHORT latches awake and open, trim latches set |
| cmfb_loop | cmfb_phase_margin | ≥ 50° | 57.6° | ss |
| cmfb_loop | cmfb_stability_bias | ≥ 45° | 57.6° | ss, IBIAS 5% high |
| drive_loop | drive_stability | ≥ 45° | 76.0° | ff_low |
| drive_loop | drive_stability_bias | ≥ 45° | 74.5° | ff_low, IBIAS 5% low |
| quiescent | quiescent_current | ≤ 4 mA | 3.40 mA | ff_rhigh |
| powerdown | powerdown_current | ≤ 2 µA | 0.039 µA | ff_rhigh |
| trim | offset_trimmed | ≤ 5 µA | 1.21 µA | ff_low, sample 1 |
| wake | wake_time | ≤ 20 µs | 15.7 µs | ss |
| wake | wake_glitch | ≤ 20 µA | 6.16 µA | ss |
| wake | wake_glitch_mismatch | ≤ 20 µA | 14.3 µA | ff_rhigh, sample 2 |
| biphasic | net_charge | ≤ 1 % | 0.140 % | ss_rlow |
| pair | net_charge (pair bench, nominal) | ≤ 1 % | 0.139 % | ss_rlow |
| channel | channel | ≤ 15 % | 0.186 % | ss_rlow |
| model | model_agreement | ≤ 2 % | 1.84 % | ff_low |
| drive_error | drive_error | ≤ 2 mV | 0.85 mV | ff_low |
| short_switch | short_on_resistance | ≤ 50 Ω | 28.3 Ω | ff_low |
| trim_dac | DNL, nominal | ≤ 0.5 LSB | 0.0007 LSB | ff_low |
| opamp | opamp_follower_margin | ≥ 45° | 75.2° | ff_low |
| bias | bias_copies | ≤ 5 % | 0.65 % | ff_rhigh |

Every locked row holds at the crossings. Three own rows and the stretch row miss:

- headroom_range reads 0.089 V at ss_rlow against 0.106 V at ss. The bench prints only the least margin, so which device sets it there was not read. It is listed in signoff/pending.
- The stretch row reads 0.840% at ff_low, the fast devices on the low supply, against 0.746% at ff. It is listed in signoff/pending.
- overload_step and dvdd_absent miss at the five corners as well and are pending there.

The common mode at zero drive, the case that first failed at ss_rlow (30 mV) and ff_rhigh (41 mV), is a row of CI at those two crossings (cm_error_crossings).
