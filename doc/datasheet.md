# alder-stim datasheet

alder-stim is one charge-balanced biphasic current channel for an implantable nerve stimulator, delivered as a hard macro on SKY130 with one 5 V supply. It turns a voltage VIN about its own half-supply reference VMID into a differential current through a bipolar cuff electrode, ±2 mA into 1 kΩ with a 1 µF blocking capacitor. A complementary linear transconductor sets the current, a common-mode loop holds the electrode leads at VMID, a 5-bit trim DAC cancels the offset, a transmission-gate switch shorts the electrode between pulses, and a small sequencer (stim_seq, 1.8 V logic) wakes the channel and opens the short only once it has settled.

The channel has no clock of its own. It needs a 10 µA bias current, a 1 MHz clock for stim_seq, and the driving circuit's VIN referred to VMID. A stimulation is a pair of phases of opposite sign and equal width. Between pairs the channel stays awake with the short closed, which discharges the blocking capacitor, and between trains it sleeps.

Every figure below names the run that made it. Runs of the channel simulate stim_core (the transconductor and its CMFB) from the netlist extracted from its layout, and the other leaves (op-amps, bias, trim DAC, switches) from their schematics with estimated wire loads. Model figures are runs of rtl/stim_channel_model.sv in Icarus.

## Pins

### stim_channel

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 5 V | 4.5 to 5.5 V |
| DVDD | supply | 1.8 V | Input level shifters only |
| IBIAS | input | analog | 10 µA sourced from VDD into the macro. Opened, and pulled to VDD, in power-down |
| VIN | input | analog | VMID ± 1 V. Beyond that range, up to either rail, the clamp holds the DC current below 3 mA. A step of VIN to a rail peaks higher (overload step row) |
| VMID | output | analog | Half-supply reference for the circuit that drives VIN |
| OUTP, OUTN | output | analog | Electrode terminals. Current flows out of OUTP when VIN is above VMID |
| PD | input | DVDD | High powers the channel down |
| SHORT | input | DVDD | High closes the electrode short and mutes the drive |
| TRIM0 to TRIM4 | input | DVDD | Trim code, TRIM0 the least significant bit |
| TRIM_SIGN | input | DVDD | Trim polarity |

### stim_seq

| Pin | Direction | Reset | Function |
|---|---|---|---|
| CLK | input | | 1 MHz clock |
| RST_N | input | | Asynchronous reset, active low. It must be held over at least one rising CLK edge |
| WAKE | input | | Wakes the channel while high |
| SHORT_REQ | input | | Low opens the electrode short once the channel is ready. It may come from another clock domain |
| PD | output | 1 | To stim_channel PD |
| SHORT | output | 1 | To stim_channel SHORT |
| READY | output | 0 | The channel has settled and may be driven |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 4.5 | 5.0 | 5.5 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | °C |
| IBIAS | | 10 | | µA |
| CLK | | 1 | | MHz |
| VIN − VMID, accepted | −1 | | 1 | V |
| VIN − VMID, linear range | | the input for ±2 mA at the corner (transfer table) | | V |
| Electrode | | 1 kΩ in series with 1 µF, 100 pF from each lead to VSS | | |

The five corners that every figure is taken at are tt (5.0 V, 27 °C), ss (4.5 V, 0 °C), ff (5.5 V, 85 °C), sf (4.5 V, 85 °C) and fs (5.5 V, 0 °C), with the passives (res_high_po and MIM) at their typical corner at tt, high at ss and fs, and low at ff and sf.

## Electrical characteristics

Worst figure at each corner from the CI run of .ci/run on a clean clone of commit e6d85ba (`signoff run` of signoff/stim.toml and signoff/stim_core.toml, both SIGNOFF OPEN). Rows with mismatch give the worst of their samples at that corner, and rows at IBIAS ±5% or over the latch starts the worst of those conditions. A dash means the row is judged at other corners only, or gave no figure there (the CM loop with IBIAS 5% high at ss, whose nMOS replica loop is railed). Rows that miss their limit are listed, with their reasons, in signoff/pending, and the channel is not signed off while any of them stands. The last column says what was simulated.

<!-- GENERATED ELECTRICAL: tools/datasheet.py writes this table from a whole signoff run -->
| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| Nonlinearity over a ±2 mA differential sweep, from the best-fit line, in % of 2 mA, on the extracted core | ≤ 1.5 | % | 0.6053 | 0.5991 | 0.7459 | 0.7286 | 0.6286 | extracted core, other leaves schematic |
| Nonlinearity over a ±2 mA differential sweep, stretch goal, on the extracted core | ≤ 0.75 | % | 0.6053 | 0.5991 | 0.7459 | 0.7286 | 0.6286 | extracted core, other leaves schematic |
| Differential output offset after trim, every corner and mismatch sample | ≤ 5 | uA | 1.174 | 1.12 | 1.017 | 1.235 | 1.257 | extracted core, other leaves schematic |
| Differential output offset before trim, reported as its spread | reported | uA | 29.03 | 25.65 | 30.69 | 22.75 | 35.18 | extracted core, other leaves schematic |
| Net charge of a 2 mA, 100 us biphasic pair after trim, in % of one phase's charge | ≤ 1 | % | 0.1155 | 0.125 | 0.1038 | 0.1331 | 0.1084 | extracted core, other leaves schematic |
| Wake-up from power-down to within 1% of final current | ≤ 20 | us | 15.61 | 15.68 | 15.6 | 15.65 | 15.62 | extracted core, other leaves schematic |
| Largest electrode current glitch during wake-up and sleep | ≤ 20 | uA | 5.422 | 6.168 | 4.236 | 3.819 | 6.828 | extracted core, other leaves schematic |
| Power-down supply current | ≤ 2 | uA | – | – | 0.03944 | – | – | extracted core, other leaves schematic |
| Quiescent supply current at zero input | ≤ 4 | mA | 3.346 | – | – | – | – | extracted core, other leaves schematic |
| CMFB phase margin with the electrode attached | ≥ 50 | deg | – | 57.64 | – | – | – | extracted core, other leaves schematic |
| Whole channel wakes, delivers a ±2 mA biphasic pair and sleeps: phase amplitude error at typical | ≤ 5 | % | 0.122 | – | – | – | – | extracted core, other leaves schematic |
| Whole channel wakes, delivers a ±2 mA biphasic pair and sleeps: phase amplitude error | ≤ 15 | % | 0.122 | 0.1637 | 0.1074 | 0.1442 | 0.1144 | extracted core, other leaves schematic |
| CM loop phase margin at zero and full-scale drive, electrode attached | ≥ 45 | deg | 57.25 | 57.64 | 58.68 | 60.19 | 55.75 | extracted core, other leaves schematic |
| Phase margin of both op-amp loops at zero and full-scale drive | ≥ 45 | deg | 81.49 | 82.93 | 74.83 | 76.53 | 82.6 | extracted core, other leaves schematic |
| Real-number model against the transistors, output current at half scale | ≤ 2 | % | 1.63 | 1.516 | 1.717 | 1.673 | 1.623 | model against extracted core |
| Self-checking sequencer bench failures | ≤ 0 |  | 0 | – | – | – | – | RTL and model in Icarus |
| Sequencer outputs unknown after reset | ≤ 0 |  | 0 | – | – | – | – | RTL and model in Icarus |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | ≥ 0 | ns | 797.2 | – | – | – | – | routed layout |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | ≥ 0 | ns | 0.1581 | – | – | – | – | routed layout |
| Violations left after detailed routing of the sequencer | ≤ 0 |  | 0 | – | – | – | – | routed layout |
| Electrode current at VIN - VMID = +-1 V, the lesser of the two | ≥ 2 | mA | 2.377 | 2.481 | 2.148 | 2.093 | 2.5 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at +-2 mA with the opposing source | ≥ 0.1 | V | 0.1612 | 0.1427 | 0.1856 | 0.1512 | 0.1733 | extracted core, other leaves schematic |
| Electrode current with VIN at VDD or VSS, the larger of the two | ≤ 3 | mA | 2.513 | 2.511 | 2.515 | 2.5 | 2.527 | extracted core, other leaves schematic |
| Output common mode at zero drive, distance from VMID | ≤ 20 | mV | 9.222 | 10.76 | 3.242 | 18 | 3.732 | extracted core, other leaves schematic |
| Largest electrode glitch during wake-up, sleep and a zero-drive release, over mismatch | ≤ 20 | uA | 13.75 | 13.22 | 11.18 | 8.843 | 17.26 | extracted core, other leaves schematic |
| Real-number model against the transistors at the typical corner: half scale of both signs at trim codes of both signs, and the release | ≤ 2 | % | 1.63 | – | – | – | – | model against extracted core |
| Largest error of VP and VN from ideal over VIN = VMID ± 1 V, nominal devices | ≤ 2 | mV | 0.5403 | 0.4089 | 0.8899 | 0.7653 | 0.4614 | stim_drive schematic alone |
| Output common mode at zero drive, distance from VMID, at the crossings ss_rlow and ff_rhigh | ≤ 20 | mV | – | 16.5 | 8.041 | – | – | extracted core, other leaves schematic, passives crossed |
| Largest error of VP and VN from ideal over VIN = VMID ± 1 V, over mismatch | ≤ 2 | mV | 7.97 | 7.739 | 8.523 | 8.392 | 7.806 | stim_drive schematic alone |
| stim_short alone: resistance of the closed switch at VMID | ≤ 50 | Ohm | 22.77 | 26.31 | 22.64 | 30.08 | 19 | stim_short schematic alone |
| stim_trim_dac alone: largest |DNL| over every code of both signs, from the end-point LSB, over mismatch | ≤ 0.5 | LSB | 0.1032 | 0.1103 | 0.09063 | 0.08997 | 0.1107 | stim_trim_dac schematic alone |
| stim_opamp as the follower A1 with its real load: phase margin at VIN - VMID = -1, 0 and +1 V, the least | ≥ 45 | deg | 80.27 | 85.25 | 73.51 | 76.07 | 84.62 | stim_opamp schematic alone |
| stim_bias alone: largest error of the five IBIAS copies, each into its block's input branch, from the pin current | ≤ 5 | % | 0.373 | 0.073 | 0.6459 | 0.215 | 0.543 | stim_bias schematic alone |
| Output common mode at zero drive, distance from VMID, over mismatch | ≤ 20 | mV | 303.5 | 256.6 | 319 | 254.5 | 345.5 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at +-2 mA, over mismatch | ≥ 0.1 | V | 0.1472 | 0.1298 | 0.1712 | -0.03425 | 0.1588 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at VIN - VMID = +-1 V | ≥ 0.1 | V | 0.119 | 0.09242 | 0.1684 | 0.1386 | 0.1342 | extracted core, other leaves schematic |
| Output common mode at zero drive with IBIAS 5% low and high | ≤ 20 | mV | – | 11.14 | 3.502 | – | – | extracted core, other leaves schematic |
| Least Vds - Vdsat at +-2 mA with IBIAS 5% low and high | ≥ 0.1 | V | – | 0.1296 | 0.1704 | – | – | extracted core, other leaves schematic |
| CM loop phase margin at zero and full-scale drive with IBIAS 5% low and high | ≥ 45 | deg | – | 57.6 | 58.53 | – | – | extracted core, other leaves schematic |
| CMFB phase margin at ss with IBIAS 5% low and high, electrode attached | ≥ 50 | deg | – | 57.6 | – | – | – | extracted core, other leaves schematic |
| Phase margin of both op-amp loops at zero and full-scale drive with IBIAS 5% low and high | ≥ 45 | deg | – | 82.7 | 72.85 | – | – | extracted core, other leaves schematic |
| Electrode current with VIN at VDD or VSS, the larger of the two, over mismatch | ≤ 3 | mA | 2.575 | 2.579 | 2.57 | 2.554 | 2.595 | extracted core, other leaves schematic |
| Peak electrode current on a step of VIN from VMID to VDD or VSS, real electrode | ≤ 3 | mA | – | – | – | – | – | extracted core, other leaves schematic |
| Largest electrode current from 10 to 20 us with VDD up and DVDD at 0 V, from each state of the level shifters | ≤ 1 | uA | 77.3 | 77.1 | 77.48 | 77.13 | 77.47 | extracted core, other leaves schematic |
| Net charge of a trimmed 2 mA, 100 us biphasic pair, in % of one phase's charge, over mismatch | ≤ 1 | % | 0.8854 | 0.7244 | 0.992 | 0.7884 | 0.8425 | extracted core, other leaves schematic |
| Incremental transfer dI/dVIN at +2.2 mA and at -2.2 mA against the best-fit slope over ±2 mA, the lesser ratio | ≥ 0.9 |  | 0.9495 | 0.947 | 0.9397 | 0.9369 | 0.9474 | extracted core, other leaves schematic |
| Nonlinearity of the drawn transconductor and CMFB core alone over a ±2 mA differential sweep, from the best-fit line, in % of 2 mA | ≤ 1.5 | % | 0.6087 | 0.5991 | 0.75 | 0.7299 | 0.6338 | extracted core alone |
<!-- END ELECTRICAL -->

## Transfer

The output current is set by the output pairs' square-law currents, which subtract, so the transfer follows √K of the output devices and falls with temperature as their mobility does, while the corners move Vt. The linear range is therefore stated as the input for ±2 mA at each corner, which the channel bench finds on the untrimmed channel at the corner (first two columns). Beyond it, up to ±1 V, the channel accepts the input, but the headroom of the output stacks at ±1 V is a row of its own. Every bench that is stated at a current finds its input the same way, on its own run. The model bench measures the transfer at each corner as the best-fit slope of the channel over exactly ±2 mA, and the table gives what it hands the model.

<!-- GENERATED TRANSFER: tools/datasheet.py writes this table from a whole signoff run -->
| Corner | Input for +2 mA (V) | Input for −2 mA (V) | Transfer (mA/V) | Offset at code 0 (µA) | Trim step at the electrode (µA) | Release settling (µs) | Model error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.836 | -0.836 | 2.4 | -8.6e-06 | 2.49 | 0.318 | 1.6 |
| ss | 0.794 | -0.794 | 2.53 | -7.7e-06 | 2.49 | 0.336 | 1.5 |
| ff | 0.928 | -0.928 | 2.164 | -1.1e-05 | 2.5 | 0.298 | 1.7 |
| sf | 0.954 | -0.954 | 2.107 | -9e-06 | 2.49 | 0.305 | 1.7 |
| fs | 0.772 | -0.772 | 2.6 | -9.6e-06 | 2.5 | 0.33 | 1.6 |
<!-- END TRANSFER -->

The transfer is not trimmed. A system that needs a fixed current per volt calibrates it at its own temperature.

Each half's clamp compares its net current with its own copy of IBIAS and holds it near 2.5 mA, so the transfer is straight to ±2.2 mA at every corner (knee ratio at least 0.937, CI run of e6d85ba, extracted core). At fs, where the transfer is highest, ±1 V of input lies at the clamp.

![transfer and its deviation from the best-fit line at each corner](datasheet_transfer.png)

## Offset and trim

Without trim, the output offset spreads as the table of electrical characteristics gives (offset before trim, over ten mismatch samples at each corner). The trim DAC sinks 5 µA per code from one output, chosen by TRIM_SIGN. The common-mode loop takes up half of that, so the electrode sees about half a DAC step per code (the trim step of the transfer table).

We trim at each corner of use, awake, with the short open and VIN at VMID:

1. Read the electrode current at code 0 (I0), and at code 31 with TRIM_SIGN high (I+) and low (I−).
2. The step of each sign is (I+ − I0)/31 and (I− − I0)/31. Take the sign whose step has the opposite sign to I0.
3. Try first the code round(−I0 / step), limited to 0 to 31.
4. Read the current at that code and at the codes on either side, and keep the code with the least current.

The residue to expect is at most half a step, about 1.4 µA, plus the DAC's own mismatch between adjacent codes. The worst residue of the sign-off run is in the row of offset after trim. doc/records.md lists the current at every code and sign at each corner, on the model.

## Wake-up, sleep and the short

![wake, release at half scale, sleep and wake again at tt](datasheet_wake.png)

| Event | Timing at 1 MHz |
|---|---|
| WAKE rises | PD falls on the third rising CLK edge after it (2 to 3 µs) |
| PD falls | SHORT stays closed for 10 cycles, then READY rises |
| SHORT_REQ falls after READY | SHORT opens on the third rising CLK edge after it |
| SHORT_REQ rises | SHORT closes on the third rising CLK edge after it |
| WAKE falls | SHORT closes and READY falls on the third rising CLK edge after it, and PD rises on the next edge |

SHORT_REQ must fall at least 5 µs before the first edge of a pair and stay low until its last edge, the gap included. That is 3 cycles of synchroniser and register plus 2 µs of release settling, and sequencer_bench shows a least lead of 4.999 µs with the model released in 2 µs (RTL and model in Icarus). The transistors release faster, to within 1 % in 0.30 to 0.36 µs (model bench, five corners, CI run). A request that is already low when READY rises does not open the short. It must rise and fall again.

While SHORT is closed the drive is muted, so VIN may be applied before the pair without moving current through the shorted electrode. The wake-up time and glitch rows of the electrical table are read from the wake bench, which applies half of full scale before WAKE, releases with that drive, returns to zero, sleeps, wakes again and releases at zero drive.

![a ±2 mA biphasic pair at tt, with wake and sleep](channel_tt.png)

## Power-down

With PD high, every bias gate is driven to its rail, IBIAS is opened and pulled to VDD, the VMID divider is opened and the trim DAC is off. The supply current is in the electrical table at 5.5 V, 85 °C, ff. VMID is not driven in power-down.

## Loops

The common-mode loop closes through the electrode leads. Its margin with the electrode attached is in the electrical table (CMFB phase margin at ss, and every loop at every corner at zero and full-scale drive).

![CM loop gain at ss, zero and full-scale drive](datasheet_cm_loop.png)

## Model

rtl/stim_channel_model.sv is a real-number model of the output current for chip simulation. It takes VIN and VMID as reals and PD, SHORT, TRIM and TRIM_SIGN as logic, and gives IOUT in amperes:

- IOUT settles to TRANSFER × (T_REF / TEMP)^0.9 × (VIN − VMID) + OFFSET ± TRIM_STEP × TRIM, held within ±3 mA, with temperatures in kelvin.
- The settling is first order and reaches 1 % in SETTLE after a release or a step of VIN.
- IOUT is zero at once while PD or SHORT is high, or unknown.

The model bench gives its parameters at each corner (the transfer table) and compares the model with the transistors at half scale (±1 mA) of both signs, at the code that the trim search finds and at code 16 with each sign, and on the current after release. The model agreement row is the larger of the two errors. The electrode itself, and the discharge of the blocking capacitor through the short, are outside the model.

## Layout

stim_core occupies 221,660 µm² and is clean in DRC and LVS (stim_core configuration). The output pairs are common-centroid with dummies, with their cascodes in line.

![stim_core layout](stim_core_layout.png)
