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

## Results

Each leaf is judged alone by its own bench, fed by its neighbours' levels through source resistance. Logic inputs come from DVDD through 100 Ohm. Both benches are plain decks with a Python measurement after them.

- short_switch holds four copies of stim_short, each with the gates of stim_gm's mute switches and the straps on SHH and SHBH. One is closed, with OUTP fed from VMID + 0.1 V through 1 kOhm and OUTN held at VMID, and gives the on-resistance at VMID. Two are open, with the leads at VMID + 1.1 V and VMID - 1.1 V each way round, and give the leakage, the largest lead current of the four. The last carries the electrode, with its leads held at VMID through 1 MOhm as the core's outputs hold them at zero drive. Its SHORT falls at 1 us, and the electrode current is integrated from then to the end of the record at 4 us. The bench fails unless the open copies' gates are off and the last one's gates switch.
- trim_dac feeds stim_trim_dac from the IBTRIM copy of stim_bias and holds both leads at VMID. It steps every code of each sign in one ngspice session, so a mismatch sample keeps its draw. The DNL of each sign is read on the lead that it must sink from (OUTN for TRIM_SIGN = 1), from the end-point LSB, so a DAC steered to the wrong lead fails.

Runs of `signoff sim signoff/stim.toml BENCH --corner tt,ss,ff,sf,fs`, schematic. The rows are short_on_resistance (at most 50 Ohm at every corner) and trim_dac_dnl (within 0.5 LSB at every corner over 10 mismatch samples).

| Corner | R_on (Ohm) | Leakage (pA) | Charge left (fC) | LSB, 10 samples (uA) | Worst DNL, 10 samples (LSB) |
|---|---|---|---|---|---|
| tt | 22.8 | 2.4 | -0.14 | 5.31 to 5.50 | 0.210 |
| ss | 26.3 | 2.2 | 0.004 | 5.18 to 5.39 | 0.227 |
| ff | 22.6 | 8.0 | 0.007 | 5.46 to 5.63 | 0.180 |
| sf | 30.1 | 8.0 | 0.006 | 5.20 to 5.36 | 0.183 |
| fs | 19.0 | 3.1 | 0.006 | 5.47 to 5.68 | 0.223 |

The switch and its drive are symmetric, and both leads see the same source at zero drive, so the charge that the gates inject is common to both leads and almost none of it is left across the electrode. The earlier figure of 1.1 pC, like the shifter delays, gate edges, static supply currents and the DAC's output range and power-down figures that these notes once gave, came from decks that are not in the project, and none of them is repeated here.

The LSB follows the IBTRIM copy. The bench's 10 uA source delivers 10.29 to 10.52 uA into the IBIAS pin, and stim_bias's copies run 4.2 to 8.2 % above the pin current (bias bench), so the LSB reads 5.18 to 5.68 uA in place of 5 uA. The DAC's full scale tracks IBN exactly, so this spread comes from the bias block.
