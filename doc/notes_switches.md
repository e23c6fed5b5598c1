# Short switch and trim DAC notes

## stim_short

The short switch is a transmission gate (nfet W=100, pfet W=200, both L=0.5) between OUTP and OUTN. SHORT comes in on DVDD, is inverted by a g5v0d10v5 inverter on DVDD, and both phases drive a cross-coupled level shifter on VDD. The shifter nodes are buffered to SHH and SHBH, which also carry the mute switches of the transconductor (1 pF each). The transmission gate gates are driven from SHH and SHBH through long, narrow inverters, so the gate edges take 13 to 48 ns.

We dropped PDH. In power-down the sequencer holds SHORT at 1, so the switch is closed and every node is driven by static CMOS, and the level shifter draws only leakage. The ports are now `VDD VSS DVDD OUTP OUTN SHORT SHH SHBH`. Note that if DVDD is removed while VDD stays up, both pull-downs turn off and the latch keeps its last state. It then draws no current, but the closed state is not forced. If the channel needs that case, PDH must come back as a pull-down on the latch node `lsb`.

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 5 V | |
| DVDD | supply | 1.8 V | input inverter only |
| OUTP, OUTN | analog | VDD | electrode leads |
| SHORT | in | DVDD | 1 closes the switch |
| SHH | out | VDD | 1 when the switch is closed |
| SHBH | out | VDD | complement of SHH |

## stim_trim_dac

The 10 uA from the bias block enters IBN and flows through a 47.6 kOhm res_high_po into the input branch (cascode plus two unit sinks). IBN itself is the cascode gate line and the bottom of the resistor is the sink gate line, so the sinks sit at about 0.48 V (Vdsat plus about 0.2 V) without a second bias branch. Every bit is built from unit sinks (W=5, L=4, 5 uA each) under one cascode with one finger per unit. Each bit is steered to a shared node `steer` or dumped to VDD. `steer` goes to OUTN when TRIM_SIGN = 1 and to OUTP when TRIM_SIGN = 0, so it is never left floating. Every TRIM input has its own level shifter, the same as in stim_short.

In power-down, PDH pulls IBN, the sink gate line and every cascode source to VSS. The cell has no PDBH pin, because PDH alone does every clamp.

## Problems met

- **res_high_po sheet resistance.** We first sized the bias resistor at 2 kOhm per square (W=1.41, L=35). The simulated value was 8.3 kOhm, about 330 Ohm per square, so the sink drains sat at 0.2 V in triode. The resistor is now W=0.69, L=100 (47.6 kOhm at tt).
- **Gate edges too fast.** With W=1 drivers, the transmission gate edges were 5 to 12 ns. We changed the drivers to W=0.5 with L=4 (pfet) and L=8 (nfet), which gives 13 to 48 ns.
- **Switch oversized.** At first the switch measured 15 Ohm at sf, so we halved both devices. R_on is now 30 Ohm at sf.
- **Worst R_on corner.** Among the five corners the worst is sf (30.2 Ohm). We also ran ss at 85 C, which is outside the corner list, and got 33.6 Ohm.
- **Bench.** ngspice `meas ... val=` takes no brace expressions, so the bench scripts write the numbers in. The header `.option seed=1` wins over a second seed option, so each mismatch run uses a copy of the header with its own seed and `MC_MM_SWITCH=1`.

## Results

The leaves were simulated from `build/xschem/NAME.spice` with the corner headers. Logic inputs were driven through 100 Ohm with 5 ns edges, and the SHH and SHBH loads were cap_mim_m3_1 (22 x 22 um).

stim_short, R_on at VMID (1 kOhm res_high_po from VMID + 0.1 V), leakage with the switch open and the leads at VMID +- 1.1 V, and transient (`short_ron_*.sp`, `short_leak_*.sp`, `short_tran_*.sp`):

| Corner | R_on (Ohm) | Leakage (pA) | Shifter delay, fall/rise (ns) | Gate edges 10-90 % (ns) | I(VDD) static (nA) |
|---|---|---|---|---|---|
| tt | 22.8 | 2.2 | 6.4 / 2.4 | 16 to 35 | 0.07 |
| ss | 26.4 | 2.2 | 8.0 / 3.5 | 17 to 37 | 0.03 |
| ff | 22.7 | 6.3 | 5.4 / 1.6 | 17 to 36 | 2.4 |
| sf | 30.2 | 6.2 | 7.6 / 2.5 | 22 to 46 | 3.4 |
| fs | 19.0 | 2.2 | 5.7 / 2.5 | 13 to 29 | 0.05 |
| fs, DVDD 1.62 V | 19.0 | 2.2 | 6.5 / 3.1 | 13 to 29 | 0.05 |
| ss at 85 C | 33.6 | 6.2 | 8.8 / 3.6 | 24 to 48 | 0.29 |

SHH and SHBH have 4 to 6 ns edges into 1 pF. The level shifter still switches at DVDD = 1.0 V at fs and at ss (delay 26 ns and 79 ns). The charge left on the electrode after the switch opens is at most 1.1 pC (ss).

stim_trim_dac, 10 uA into IBN and the outputs held at VMID (`dac_codes_tt.sp`, `dac_full_*.sp`, `dac_range_*.sp`, `dac_powerdown_*.sp`):

| Corner | Full scale (uA) | Change over 1.1 to 3.9 V (%) | Power-down I(VDD) (nA) | Power-down output (nA) |
|---|---|---|---|---|
| tt | 155.02 | 0.07 | 0.21 | 0.08 |
| ss | 155.02 | 0.02 | 0.08 | 0.05 |
| ff | 155.04 | 0.25 | 10.3 | 1.3 |
| sf | 155.01 | 0.04 | 15.2 | 2.2 |
| fs | 155.03 | 0.18 | 0.10 | 0.06 |

At tt the LSB is 5.001 uA and the DNL of the 32 codes is within 0.0002 LSB, for both signs. With device mismatch on (four seeds at tt), the LSB ranges from 4.970 to 5.021 uA and the DNL from -0.056 to +0.069 LSB. The full scale tracks IBN exactly, so its spread over the corners will come from the bias block. A step of TRIM4 settles within 1 % in 6 ns but peaks at 146 uA (80 uA step), so the trim code should only change while the channel is idle.
