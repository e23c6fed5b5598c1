# stim_opamp and stim_drive design notes

## Design

stim_opamp is a two-stage Miller op-amp. The first stage is an nfet_g5v0d10v5 pair in an isolated p-well, with its body on the common source, loaded by a pfet mirror. The second stage is a pfet common-source stage with an nfet current sink. Every current is mirrored from the 10 uA that flows into IBN, which ends in a diode-connected nfet (one unit). The tail is two units (20 uA) and the output sink eleven units (110 uA), so the cell draws about 150 uA with the reference. The Miller capacitor is 3.9 pF with a 1.5 kOhm res_high_po in series to pull the right-half-plane zero over to the output pole.

In power-down the IBN node (which is also the nfet bias gate) and OUT are pulled to VSS, and the mirror gate, the output pfet gate and the pair's common source are pulled to VDD. The common source goes to VDD rather than VSS because a low common source would turn the pair on between the pull-ups on its drains.

stim_drive holds A1 as a follower (VP = VIN) and A2 as an inverter about VMID (VN = 2 VMID - VP). The two gain resistors are five 10 kOhm units each (W=2.85, L=87). The devices sit in stim_drive_core, whose FB1 and FB2 pins are the INN gates of A1 and A2. stim_drive ties them to VP and SUM. The drive_loop testbench uses the core directly, so the loops are broken in the same netlist that ships.

## Failures met

- **DC gain only 70 dB.** The first sizing (pair W=40 L=1, pfet loads L=1) gave 70.3 dB at tt and 69.7 dB at sf. The first stage was limited by the output conductance of the L=1 pfet loads, and the second stage gain is capped near 27 dB by the 20 kOhm load. We lengthened the loads to L=3 and the pair to W=80 L=2 (the UGF fell only from 6.9 to 6.6 MHz). The gain is now 76 to 81 dB at mid-supply across corners.
- **Tail headroom at 0 C.** With W/L=16 mirror units the tail left saturation (Vds below Vdsat + 50 mV) at 1.00 V common mode at ss and 1.03 V at fs, which leaves little margin to the 1.05 V floor. We doubled the unit width (W=32 L=1), which lowered Vdsat by about 20 mV. The floor by that criterion is now 0.99 V at ss and 1.01 V at fs.
- **Misleading floor scan.** A gain-against-common-mode scan done in follower connection also swept the output, so the falling gain at low input was really the output stage running out of sink current. The floor scan now holds OUT at half supply with a servo and reads the tail saturation margin and tail current directly. Note that the DC gain hardly falls as the tail leaves saturation, because the pair is in weak inversion and its gain does not depend on current, so gain is a poor floor indicator.
- **res_high_po sheet resistance.** The kit models res_high_po at 325 Ohm per square (about +14 % at res high and -15 % at res low), not 2 kOhm per square, which is the xhigh_po value. A 10 kOhm unit at W=2.85 is therefore L=87 and a 40 kOhm load leg at W=5.73 is L=700.

## Open problems

- **10 kOhm load at 85 C.** With 10 kOhm to half supply, A1 at negative full-scale and A2 at positive full-scale saturate at ff and sf, so those loops have no crossover. The load then needs about 115 uA from the sink at VP = 1.76 V (res low), which leaves nothing for the output pfet. A sink of about 140 uA (14 units) or a class-AB output would fix it at the cost of the current budget. With the 20 kOhm load every loop is stable.
- The lowest phase margin is always at the drive that takes the output low (A1 at negative drive, A2 at positive drive), because the output pfet current and its gm drop there.
