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

Worst figure at each corner from the CI run of .ci/run on a clean clone of commit aaf8712 (`signoff run` of signoff/stim.toml ends in SIGNOFF OPEN, of signoff/stim_core.toml in SIGNOFF PASS). Rows with mismatch give the worst of their samples at that corner, and rows at IBIAS ±5% or over the latch starts the worst of those conditions. A dash means the row is judged at other corners only. Rows that miss their limit are listed, with their reasons, in signoff/pending, and the channel is not signed off while any of them stands. The last column says what was simulated.

<!-- GENERATED ELECTRICAL: tools/datasheet.py writes this table from a whole signoff run -->
| Row | Limit | Unit | tt | ss | ff | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| Nonlinearity over a ±2 mA differential sweep, from the best-fit line, in % of 2 mA, on the extracted core | ≤ 1.5 | % | 0.5602 | 0.5246 | 0.719 | 0.6967 | 0.5678 | extracted core, other leaves schematic |
| Nonlinearity over a ±2 mA differential sweep, stretch goal, on the extracted core | ≤ 0.75 | % | 0.5602 | 0.5246 | 0.719 | 0.6967 | 0.5678 | extracted core, other leaves schematic |
| Differential output offset after trim, every corner and mismatch sample | ≤ 5 | uA | 1.151 | 1.005 | 1.212 | 1.211 | 1.208 | extracted core, other leaves schematic |
| Differential output offset before trim, reported as its spread | reported | uA | 11.87 | 9.581 | 13.55 | 8.645 | 15.4 | extracted core, other leaves schematic |
| Net charge of a 2 mA, 100 us biphasic pair after trim, in % of one phase's charge | ≤ 1 | % | 0.1355 | 0.1702 | 0.08542 | 0.1261 | 0.1243 | extracted core, other leaves schematic |
| Wake-up from power-down to within 1% of final current | ≤ 20 | us | 15.62 | 15.66 | 15.59 | 15.65 | 15.63 | extracted core, other leaves schematic |
| Largest electrode current glitch during wake-up and sleep | ≤ 20 | uA | 5.53 | 6.384 | 4.382 | 3.994 | 7.043 | extracted core, other leaves schematic |
| Power-down supply current | ≤ 2 | uA | – | – | 0.0386 | – | – | extracted core, other leaves schematic |
| Quiescent supply current at zero input | ≤ 4 | mA | 3.488 | – | – | – | – | extracted core, other leaves schematic |
| CMFB phase margin with the electrode attached | ≥ 50 | deg | – | 55.69 | – | – | – | extracted core, other leaves schematic |
| Whole channel wakes, delivers a ±2 mA biphasic pair and sleeps: phase amplitude error at typical | ≤ 5 | % | 0.1096 | – | – | – | – | extracted core, other leaves schematic |
| Whole channel wakes, delivers a ±2 mA biphasic pair and sleeps: phase amplitude error | ≤ 15 | % | 0.1096 | 0.1528 | 0.09446 | 0.1308 | 0.09932 | extracted core, other leaves schematic |
| CM loop phase margin at zero and full-scale drive, electrode attached | ≥ 45 | deg | 55.26 | 55.69 | 56.59 | 58.22 | 53.72 | extracted core, other leaves schematic |
| Phase margin of both op-amp loops at zero and full-scale drive | ≥ 45 | deg | 73.28 | 84.4 | 59.68 | 60.73 | 85.01 | extracted core, other leaves schematic |
| Real-number model against the transistors, output current at half scale | ≤ 2 | % | 1.745 | 1.628 | 1.846 | 1.676 | 1.784 | model against extracted core |
| Self-checking sequencer bench failures | ≤ 0 |  | 0 | – | – | – | – | RTL and model in Icarus |
| Sequencer outputs unknown after reset | ≤ 0 |  | 0 | – | – | – | – | RTL and model in Icarus |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | ≥ 0 | ns | 797.2 | – | – | – | – | routed layout |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | ≥ 0 | ns | 0.1581 | – | – | – | – | routed layout |
| Violations left after detailed routing of the sequencer | ≤ 0 |  | 0 | – | – | – | – | routed layout |
| Electrode current at VIN - VMID = +-1 V, the lesser of the two | ≥ 2 | mA | 2.383 | 2.483 | 2.151 | 2.097 | 2.498 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at +-2 mA with the opposing source | ≥ 0.1 | V | 0.1918 | 0.1722 | 0.2198 | 0.1638 | 0.2026 | extracted core, other leaves schematic |
| Electrode current with VIN at VDD or VSS, the larger of the two | ≤ 3 | mA | 2.526 | 2.525 | 2.528 | 2.514 | 2.54 | extracted core, other leaves schematic |
| Output common mode at zero drive, distance from VMID | ≤ 20 | mV | 0.8269 | 0.7221 | 1.029 | 1.167 | 0.6472 | extracted core, other leaves schematic |
| Largest electrode glitch during wake-up, sleep and a zero-drive release, over mismatch | ≤ 20 | uA | 7.601 | 8.914 | 6.139 | 5.509 | 10.4 | extracted core, other leaves schematic |
| Real-number model against the transistors at the typical corner: half scale of both signs at trim codes of both signs, and the release | ≤ 2 | % | 1.745 | – | – | – | – | model against extracted core |
| Largest error of VP and VN from ideal over VIN = VMID ± 1 V, nominal devices | ≤ 2 | mV | 0.4678 | 0.3743 | 0.6617 | 0.5443 | 0.4354 | stim_drive schematic alone |
| Output common mode at zero drive, distance from VMID, at the crossings ss_rlow and ff_rhigh | ≤ 20 | mV | – | 0.744 | 1.002 | – | – | extracted core, other leaves schematic, passives crossed |
| Largest error of VP and VN from ideal over VIN = VMID ± 1 V, over mismatch | ≤ 2 | mV | 0.9185 | 0.8095 | 1.144 | 1.02 | 0.8751 | stim_drive schematic alone |
| stim_short alone: resistance of the closed switch at VMID | ≤ 50 | Ohm | 22.77 | 26.31 | 22.64 | 30.08 | 19 | stim_short schematic alone |
| stim_trim_dac alone: largest |DNL| over every code of both signs, from the end-point LSB, over mismatch | ≤ 0.5 | LSB | 0.1117 | 0.1196 | 0.09795 | 0.09824 | 0.1197 | stim_trim_dac schematic alone |
| stim_opamp as the follower A1 with its real load: phase margin at VIN - VMID = -1, 0 and +1 V, the least | ≥ 45 | deg | 76.04 | 85.75 | 57.16 | 61.69 | 84.71 | stim_opamp schematic alone |
| stim_bias alone: largest error of the five IBIAS copies, each into its block's input branch, from the pin current | ≤ 5 | % | 0.373 | 0.073 | 0.6459 | 0.215 | 0.543 | stim_bias schematic alone |
| Output common mode at zero drive, distance from VMID, over mismatch | ≤ 20 | mV | 6.851 | 6.979 | 6.555 | 6.432 | 7.046 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at +-2 mA, over mismatch | ≥ 0.1 | V | 0.1843 | 0.1642 | 0.2131 | 0.1526 | 0.195 | extracted core, other leaves schematic |
| Least Vds - Vdsat over the output and cascode devices at VIN - VMID = +-1 V | ≥ 0.1 | V | 0.1487 | 0.115 | 0.2023 | 0.1125 | 0.1551 | extracted core, other leaves schematic |
| Least Vds - Vdsat at VIN - VMID = +-1 V with IBIAS 5% low and high | ≥ 0.1 | V | – | 0.05239 | – | 0.06269 | – | extracted core, other leaves schematic |
| Output common mode at zero drive with IBIAS 5% low and high | ≤ 20 | mV | – | 0.7501 | 1.071 | – | – | extracted core, other leaves schematic |
| Least Vds - Vdsat at +-2 mA with IBIAS 5% low and high | ≥ 0.1 | V | – | 0.1583 | 0.2038 | – | – | extracted core, other leaves schematic |
| CM loop phase margin at zero and full-scale drive with IBIAS 5% low and high | ≥ 45 | deg | – | 55.68 | 56.44 | – | – | extracted core, other leaves schematic |
| CMFB phase margin at ss with IBIAS 5% low and high, electrode attached | ≥ 50 | deg | – | 55.68 | – | – | – | extracted core, other leaves schematic |
| Phase margin of both op-amp loops at zero and full-scale drive with IBIAS 5% low and high | ≥ 45 | deg | – | 82.5 | 55.13 | – | – | extracted core, other leaves schematic |
| Electrode current with VIN at VDD or VSS, the larger of the two, over mismatch | ≤ 3 | mA | 2.625 | 2.628 | 2.62 | 2.605 | 2.645 | extracted core, other leaves schematic |
| Peak electrode current on a step of VIN from VMID to VDD or VSS, real electrode | ≤ 3 | mA | 3.554 | 3.506 | 3.531 | 3.054 | 4.058 | extracted core, other leaves schematic |
| Largest electrode current from 10 to 20 us with VDD up and DVDD at 0 V, from each state of the level shifters | ≤ 1 | uA | 0.07729 | 0.07792 | 0.07789 | 0.07716 | 0.07766 | extracted core, other leaves schematic |
| Largest resistance to the rails of any node of the channel in power-down, from 10 nA injected each way | ≤ 1 | MOhm | 0.075 | 0.0815 | 0.074 | 0.097 | 0.08275 | extracted core, other leaves schematic |
| Net charge of a trimmed 2 mA, 100 us biphasic pair, in % of one phase's charge, over mismatch | ≤ 1 | % | 0.8381 | 0.6454 | 0.6396 | 0.7967 | 0.7571 | extracted core, other leaves schematic |
| Incremental transfer dI/dVIN at +2.2 mA and at -2.2 mA against the best-fit slope over ±2 mA, the lesser ratio | ≥ 0.9 |  | 0.9511 | 0.9518 | 0.9399 | 0.9356 | 0.9511 | extracted core, other leaves schematic |
| Nonlinearity of the drawn transconductor and CMFB core alone over a ±2 mA differential sweep, from the best-fit line, in % of 2 mA | ≤ 1.5 | % | 0.5622 | 0.5226 | 0.7219 | 0.6963 | 0.5702 | extracted core alone |
<!-- END ELECTRICAL -->

## Transfer

The output current is set by the output pairs' square-law currents, which subtract, so the transfer follows √K of the output devices and falls with temperature as their mobility does, while the corners move Vt. The linear range is therefore stated as the input for ±2 mA at each corner, which the channel bench finds on the untrimmed channel at the corner (first two columns). Beyond it, up to ±1 V, the channel accepts the input, but the headroom of the output stacks at ±1 V is a row of its own. Every bench that is stated at a current finds its input the same way, on its own run. The model bench measures the transfer at each corner as the best-fit slope of the channel over exactly ±2 mA, and the table gives what it hands the model.

<!-- GENERATED TRANSFER: tools/datasheet.py writes this table from a whole signoff run -->
| Corner | Input for +2 mA (V) | Input for −2 mA (V) | Transfer (mA/V) | Offset at code 0 (µA) | Trim step at the electrode (µA) | Release settling (µs) | Model error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.834 | -0.834 | 2.405 | -8.6e-06 | 2.49 | 0.312 | 1.7 |
| ss | 0.791 | -0.791 | 2.536 | -7.8e-06 | 2.49 | 0.338 | 1.6 |
| ff | 0.927 | -0.927 | 2.167 | -1.1e-05 | 2.5 | 0.298 | 1.8 |
| sf | 0.952 | -0.952 | 2.111 | -9e-06 | 2.49 | 0.299 | 1.7 |
| fs | 0.770 | -0.770 | 2.606 | -9.6e-06 | 2.5 | 0.328 | 1.8 |
<!-- END TRANSFER -->

The transfer is not trimmed. A system that needs a fixed current per volt calibrates it at its own temperature.

Each half's clamp compares its net current with its own copy of IBIAS and holds it near 2.5 mA, so the transfer is straight to ±2.2 mA at every corner (knee ratio at least 0.9356, CI run of aaf8712, extracted core). At fs, where the transfer is highest, ±1 V of input lies at the clamp.

![transfer and its deviation from the best-fit line at each corner](datasheet_transfer.png)

## Offset and trim

Without trim, the output offset reached the figures in the table of electrical characteristics (offset before trim, the largest at each corner) over ten mismatch samples, the same ten at each corner. Ten samples do not bound its spread, and other samples exceed it. The trim DAC sinks 5 µA per code from one output, chosen by TRIM_SIGN. The common-mode loop takes up half of that, so the electrode sees about half a DAC step per code (the trim step of the transfer table).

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

While SHORT is closed the drive is muted, so VIN may be applied before the pair without moving current through the shorted electrode. The wake-up time and glitch rows of the electrical table are read from the wake bench, which applies half of full scale before WAKE, releases with that drive, returns to zero, sleeps, wakes again and releases at zero drive. The glitch rows count the current through the electrode, between OUTP and OUTN. While SHORT is closed after PD falls, both leads swing together between the rails before they settle at VMID, ahead of READY, so each lead's own current into its capacitance to VSS is then far above 20 µA.

![a ±2 mA biphasic pair at tt, with wake and sleep](channel_tt.png)

## Power-down

With PD high, every bias gate is driven to its rail, IBIAS is opened and pulled to VDD, the VMID divider is opened and the trim DAC is off. The supply current is in the electrical table at 5.5 V, 85 °C, ff. VMID is not driven in power-down.

## Loops

The common-mode loop closes through the electrode leads. Its margin with the electrode attached is in the electrical table (CMFB phase margin at ss, and every loop at every corner at zero and full-scale drive).

![CM loop gain at ss, zero and full-scale drive](datasheet_cm_loop.png)

## Model

rtl/stim_channel_model.sv is a real-number model of the output current for chip simulation. It takes VIN and VMID as reals and PD, SHORT, TRIM and TRIM_SIGN as logic, and gives IOUT in amperes:

- IOUT settles to TRANSFER × (T_REF / TEMP)^0.9 × (VIN − VMID) + OFFSET ± TRIM_STEP × TRIM, held within ±3 mA, with temperatures in kelvin. The parameters hold at the temperature at which the model bench took them, and the bench runs the model with T_REF equal to TEMP. The law is not fitted to the transistors. Carried from 27 °C to 85 °C at tt it misses the 2 % agreement, so take TRANSFER from a run at the temperature simulated.
- The settling is first order and reaches 1 % in SETTLE after a release or a step of VIN.
- IOUT is zero at once while PD or SHORT is high, or unknown.

The model bench gives its parameters at each corner (the transfer table) and compares the model with the transistors at half scale (±1 mA) of both signs, at the code that the trim search finds and at code 16 with each sign, and on the current after release. The model agreement row is the larger of the two errors. The electrode itself, and the discharge of the blocking capacitor through the short, are outside the model.

## Layout

stim_core occupies 368,150 µm² and is clean in DRC and LVS (stim_core configuration, CI run of aaf8712). The output pairs are drawn with dummies and their cascodes in line; no check measures their common centroid yet, and the redraw on a fixed floorplan that adds one is open on signoff/pending.

![stim_core layout](stim_core_layout.png)
