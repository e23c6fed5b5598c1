# stim_opamp and stim_drive design notes

## Design

stim_opamp is a two-stage Miller op-amp. The first stage is an nfet_g5v0d10v5 pair in an isolated p-well, with its body on the common source, loaded by a pfet mirror. The second stage is a pfet common-source stage with an nfet current sink. Every current is mirrored from the 10 uA that flows into IBN, which ends in a diode-connected nfet (one unit). The tail is two units (20 uA) and the output sink sixteen units (160 uA), so the cell draws about 190 uA with the reference. The output pfet is sixteen times the mirror load in W/L, which keeps the systematic offset near 0.2 mV. The Miller capacitor is 3.9 pF with a 1.5 kOhm res_high_po in series to pull the right-half-plane zero over to the output pole. The unity-gain frequency of the A1 loop is 7 to 8 MHz.

The sink is sized for the load at the bottom of the swing. VP and VN each feed four attenuator strings of stim_gm (two nMOS strings of 110 kOhm to VBN, two pMOS strings of 55 kOhm to CMC or its replica) and one arm of the A2 gain resistors. CMC sits near 4 V, so the strings push current into the op-amp output as it falls. Over VIN = VMID ± 1 V the output pfet current moves by about ±97 uA at ff, and the sink must take all of it when VP or VN is at its lowest. With 160 uA the output pfet keeps at least 60 uA there.

In power-down the IBN node (which is also the nfet bias gate) and OUT are pulled to VSS, and the mirror gate, the output pfet gate and the pair's common source are pulled to VDD. The common source goes to VDD rather than VSS because a low common source would turn the pair on between the pull-ups on its drains.

stim_drive holds A1 as a follower (VP = VIN) and A2 as an inverter about VMID (VN = 2 VMID - VP). The two gain resistors are five 10 kOhm units each (W=2.85, L=87). The devices sit in stim_drive_core, whose FB1 and FB2 pins are the INN gates of A1 and A2. stim_drive ties them to VP and SUM. The drive_loop testbench uses the core directly, so the loops are broken in the same netlist that ships.

## Current budget

The two op-amps take 0.38 mA, against 0.30 mA in the channel budget. The quiescent bench gives 2.75 mA at tt (schematic), where the last whole run on the 110 uA sink gave 2.63 mA. We accept the extra 0.08 mA because a class-AB output would save it only at the cost of a second bias loop in each op-amp, and the channel stays well under 4 mA.

## Results

The op-amps are judged on stim_drive alone. The drive_error and opamp benches hold both op-amps, the two gain arms and stim_bias (which supplies IBA1, IBA2 and VMID), and load VP and VN with what stim_gm hangs on them: its eight attenuator strings, the gates of the output devices on the output taps, and the strings' bias ends at the levels that the replica loops set (each tap at the gate voltage of a kit replica device at 20 uA). drive_error sweeps VIN - VMID from -1 V to +1 V in 20 mV steps and prints the largest of |VP - VIN| and |VN - (2 VMID - VIN)|. opamp opens A1 at its inverting input and prints the least phase margin at VIN - VMID = -1, 0 and +1 V.

Runs of `signoff sim signoff/stim.toml BENCH --corner tt,ss,ff,sf,fs`, schematic:

| Corner | drive_error, nominal (mV) | drive_error, 10 samples (mV) | opamp (deg) |
|---|---|---|---|
| tt | 0.506 | 2.17 to 5.81 | 81.9 |
| ss | 0.391 | 2.15 to 5.81 | 86.4 |
| ff | 0.799 | 2.32 to 5.79 | 76.5 |
| sf | 0.725 | 2.25 to 5.83 | 77.3 |
| fs | 0.426 | 2.13 to 5.77 | 87.1 |

The limits are 2 mV for both drive_error rows and 45 deg for opamp, the margin that drive_stability asks of the op-amp loops in the channel. The worst error at nominal devices is always A2 at +1 V and the worst margin A1 at -1 V, the two cases where the output pfet carries least.

The drive alone replaced a deck that swept the whole channel with the DC electrode, which took about 200 s a corner. The old deck, run on the same schematics, read 0.505, 0.391, 0.796, 0.723 and 0.425 mV at tt, ss, ff, sf and fs. The drive alone reads up to 4 uV more at every corner, so its nominal row is at least as strong, and it takes about 5 s a run, which leaves room for the samples.

Over mismatch drive_error_mismatch is missed at every corner, by up to 5.83 mV (sf, sample 9). In six samples at tt, run outside the sign-off tool with the same deck, A2 set the figure every time (2.17 to 5.41 mV) and A1 read 0.15 to 2.84 mV. Most of it is the op-amps' input offset, which A2 carries twice on VN. The trim search removes it from the electrode current along with the rest of the channel's offset, but the row judges VP and VN themselves.

With the output sink drawn at its tail's size (the patch of the planted op-amp fault, applied to a scratch copy), drive_error reads 1121 mV at tt and opamp finds no loop gain above unity, which fails the bench. Neither figure is met by construction.

## Failures met

- **DC gain only 70 dB.** The first sizing (pair W=40 L=1, pfet loads L=1) gave 70.3 dB at tt and 69.7 dB at sf. The first stage was limited by the output conductance of the L=1 pfet loads, and the second stage gain is capped near 27 dB by the 20 kOhm load. We lengthened the loads to L=3 and the pair to W=80 L=2 (the UGF fell only from 6.9 to 6.6 MHz). The gain is now 76 to 81 dB at mid-supply across corners.
- **Tail headroom at 0 C.** With W/L=16 mirror units the tail left saturation (Vds below Vdsat + 50 mV) at 1.00 V common mode at ss and 1.03 V at fs, which leaves little margin to the 1.05 V floor. We doubled the unit width (W=32 L=1), which lowered Vdsat by about 20 mV. The floor by that criterion is now 0.99 V at ss and 1.01 V at fs.
- **Misleading floor scan.** A gain-against-common-mode scan done in follower connection also swept the output, so the falling gain at low input was really the output stage running out of sink current. The floor scan now holds OUT at half supply with a servo and reads the tail saturation margin and tail current directly. Note that the DC gain hardly falls as the tail leaves saturation, because the pair is in weak inversion and its gain does not depend on current, so gain is a poor floor indicator.
- **res_high_po sheet resistance.** The kit models res_high_po at 325 Ohm per square (about +14 % at res high and -15 % at res low), not 2 kOhm per square, which is the xhigh_po value. A 10 kOhm unit at W=2.85 is therefore L=87 and a 40 kOhm load leg at W=5.73 is L=700.
- **Output compressed at the bottom of the swing.** With the 110 uA sink the output pfet of A1 fell to 3.7 uA at ff with VIN = VMID - 1 V (12.6 uA at sf), and A2 did the same at +1 V (a scratch drive_error deck with a meter on the pfet drain, schematic). The error at ±1 V was 0.86, 0.61, 1.92, 1.35 and 0.68 mV at tt, ss, ff, sf and fs (drive_error, schematic), so ff met 2 mV by 0.08 mV, and beyond 1 V the pfet cut off (25 mV at 1.15 V and sf). The sink is now sixteen units, which leaves the pfet at least 60 uA and halves the worst error.
- **Loop margin 45.5 deg at ff.** The same starved output pfet set it. At 4 uA its 1/gm is larger than the 1.5 kOhm zero resistor, so the compensation zero moves into the right half plane, and the output pole falls with gm. A 140 uA sink already gave 73 deg at ff in a scratch drive_loop deck. With 160 uA the worst is 76.8 deg, and neither the zero resistor nor the Miller capacitor had to change.
- **Scratch runs read 38.6 deg where the bench read 45.5 deg.** Scratch decks run outside the sign-off tool started ngspice without HSPICE compatibility, and the kit's models then gave other figures. Every scratch run now starts with `set ngbehavior=hsa` in its .spiceinit.

## Open problems

- **10 kOhm load at 85 C.** With a 10 kOhm load to half supply in place of the 20 kOhm arm, A1 at negative full scale and A2 at positive full scale saturated at ff and sf with the 110 uA sink, because the load needed about 115 uA at VP = 1.76 V (res low). We have not rerun that case with the 160 uA sink. The channel has no such load.
- The lowest phase margin is always at the drive that takes the output low (A1 at negative drive, A2 at positive drive), because the output pfet current and its gm drop there.
