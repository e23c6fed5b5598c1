# stim_opamp and stim_drive design notes

## Design

stim_opamp is a two-stage Miller op-amp. The first stage is an nfet_g5v0d10v5 pair in an isolated p-well, with its body on the common source, loaded by a pfet mirror. The second stage is a pfet common-source stage with an nfet current sink. Every current is mirrored from the 10 uA that flows into IBN, which ends in a diode-connected nfet (one unit). The tail is two units (20 uA) and the output sink sixteen units (160 uA), so the cell draws about 190 uA with the reference. The output pfet is sixteen times the mirror load in W/L, which keeps the systematic offset near 0.2 mV. The Miller capacitor is 3.9 pF with a 1.5 kOhm res_high_po in series to pull the right-half-plane zero over to the output pole. The unity-gain frequency of the A1 loop is 7 to 8 MHz.

The sink is sized for the load at the bottom of the swing. VP and VN each feed four attenuator strings of stim_gm (two nMOS strings of 110 kOhm to VBN, two pMOS strings of 55 kOhm to CMC or its replica) and one arm of the A2 gain resistors. CMC sits near 4 V, so the strings push current into the op-amp output as it falls. Over VIN = VMID ± 1 V the output pfet current moves by about ±97 uA at ff, and the sink must take all of it when VP or VN is at its lowest. With 160 uA the output pfet keeps at least 60 uA there.

In power-down the IBN node (which is also the nfet bias gate) and OUT are pulled to VSS, and the mirror gate, the output pfet gate and the pair's common source are pulled to VDD. The common source goes to VDD rather than VSS because a low common source would turn the pair on between the pull-ups on its drains.

stim_drive holds A1 as a follower (VP = VIN) and A2 as an inverter about VMID (VN = 2 VMID - VP). The two gain resistors are five 10 kOhm units each (W=2.85, L=87). The devices sit in stim_drive_core, whose FB1 and FB2 pins are the INN gates of A1 and A2. stim_drive ties them to VP and SUM. The drive_loop testbench uses the core directly, so the loops are broken in the same netlist that ships.

## Current budget

The two op-amps take 0.38 mA, against 0.30 mA in the channel budget. The quiescent bench gives 2.75 mA at tt (schematic), where the last whole run on the 110 uA sink gave 2.63 mA. We accept the extra 0.08 mA because a class-AB output would save it only at the cost of a second bias loop in each op-amp, and the channel stays well under 4 mA.

## Results

Schematic runs with `signoff sim signoff/stim.toml BENCH --corner C` on the 160 uA sink. drive_error sweeps VIN - VMID from -1 V to +1 V in the whole channel with the DC electrode and prints the largest of |VP - VIN| and |VN - (2 VMID - VIN)|. drive_loop prints the worst phase margin over A1 and A2 at zero and both full-scale drives.

| Corner | drive_error (mV) | drive_loop (deg) |
|---|---|---|
| tt | 0.53 | 82.1 |
| ss | 0.41 | 83.4 |
| ff | 0.86 | 76.8 |
| sf | 0.77 | 77.6 |
| fs | 0.45 | 83.2 |

The limits are 2 mV for drive_error and 45 deg for drive_loop. The worst error is always A2 at +1 V and the worst margin A1 at negative drive, the two cases where the output pfet carries least. The same design gives 0.037 uA in power-down at ff, 2.75 mA quiescent at tt, and 0.77 % nonlinearity at tt with 2.50 mA at ±1 V (powerdown, quiescent and linearity benches, schematic).

We checked that drive_error is not met by construction. With the sink halved to 80 uA by hand it read 150.6 mV at tt, and 0.53 mV again once the sink was restored.

With four mismatch samples (`--samples 4`) drive_error spreads from 2.07 to 6.26 mV at tt and from 2.29 to 6.71 mV at ff. The row is stated at nominal and this is not a miss of it. Reading the four ff samples one by one in the same deck run by hand, 1.8 to 5.5 mV of each figure is already there at zero drive, which is the op-amps' input offset (A2's counts twice on VN). It is a static offset of the channel and the trim search removes it with the rest. What grows with drive is at most 1.5 mV, which also holds the mismatch of A2's two gain resistors. We have not split the two.

## Failures met

- **DC gain only 70 dB.** The first sizing (pair W=40 L=1, pfet loads L=1) gave 70.3 dB at tt and 69.7 dB at sf. The first stage was limited by the output conductance of the L=1 pfet loads, and the second stage gain is capped near 27 dB by the 20 kOhm load. We lengthened the loads to L=3 and the pair to W=80 L=2 (the UGF fell only from 6.9 to 6.6 MHz). The gain is now 76 to 81 dB at mid-supply across corners.
- **Tail headroom at 0 C.** With W/L=16 mirror units the tail left saturation (Vds below Vdsat + 50 mV) at 1.00 V common mode at ss and 1.03 V at fs, which leaves little margin to the 1.05 V floor. We doubled the unit width (W=32 L=1), which lowered Vdsat by about 20 mV. The floor by that criterion is now 0.99 V at ss and 1.01 V at fs.
- **Misleading floor scan.** A gain-against-common-mode scan done in follower connection also swept the output, so the falling gain at low input was really the output stage running out of sink current. The floor scan now holds OUT at half supply with a servo and reads the tail saturation margin and tail current directly. Note that the DC gain hardly falls as the tail leaves saturation, because the pair is in weak inversion and its gain does not depend on current, so gain is a poor floor indicator.
- **res_high_po sheet resistance.** The kit models res_high_po at 325 Ohm per square (about +14 % at res high and -15 % at res low), not 2 kOhm per square, which is the xhigh_po value. A 10 kOhm unit at W=2.85 is therefore L=87 and a 40 kOhm load leg at W=5.73 is L=700.
- **Output compressed at the bottom of the swing.** With the 110 uA sink the output pfet of A1 fell to 3.7 uA at ff with VIN = VMID - 1 V (12.6 uA at sf), and A2 did the same at +1 V (drive_error deck run by hand with a meter on the pfet drain, schematic). The error at ±1 V was 0.86, 0.61, 1.92, 1.35 and 0.68 mV at tt, ss, ff, sf and fs (drive_error, schematic), so ff met 2 mV by 0.08 mV, and beyond 1 V the pfet cut off (25 mV at 1.15 V and sf). The sink is now sixteen units, which leaves the pfet at least 60 uA and halves the worst error.
- **Loop margin 45.5 deg at ff.** The same starved output pfet set it. At 4 uA its 1/gm is larger than the 1.5 kOhm zero resistor, so the compensation zero moves into the right half plane, and the output pole falls with gm. A 140 uA sink already gave 73 deg at ff in a drive_loop deck run by hand. With 160 uA the worst is 76.8 deg, and neither the zero resistor nor the Miller capacitor had to change.
- **Scratch runs read 38.6 deg where the bench read 45.5 deg.** Decks run by hand outside the sign-off tool started ngspice without HSPICE compatibility, and the kit's models then gave other figures. Every run by hand now starts with `set ngbehavior=hsa` in its .spiceinit.

## Open problems

- **10 kOhm load at 85 C.** With a 10 kOhm load to half supply in place of the 20 kOhm arm, A1 at negative full scale and A2 at positive full scale saturated at ff and sf with the 110 uA sink, because the load needed about 115 uA at VP = 1.76 V (res low). We have not rerun that case with the 160 uA sink. The channel has no such load.
- The lowest phase margin is always at the drive that takes the output low (A1 at negative drive, A2 at positive drive), because the output pfet current and its gm drop there.
