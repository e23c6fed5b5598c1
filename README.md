# alder-stim

alder-stim is one charge-balanced biphasic current channel for an implantable nerve stimulator, a hard macro on SKY130 (g5v0d10v5 MOS, res_high_po, cap_mim_m3_1, one 4.5 to 5.5 V supply, 0 to 85 C). It turns VIN = VMID ± 1 V into a differential current of ±2 mA through a bipolar cuff electrode. Its core is a complementary linear transconductor with common-mode feedback, offset trim, shorting switches and a wake-up sequencer.

```
 VIN ──►[A1 follower]──VP──► half N of stim_gm ──► OUTN ─┬───────────┬──► electrode −
 VMID ─►[A2 inverter]──VN──► half P of stim_gm ──► OUTP ─┴─stim_short┴──► electrode +
          stim_drive          ▲ replica loops    stim_cmfb (CMC) ◄── OUTP, OUTN, VMID
 stim_bias: IBIAS mirrors, power-down switch, VMID divider    stim_trim_dac ◄── TRIM[4:0], TRIM_SIGN
 stim_seq (SystemVerilog, 1.8 V): WAKE, SHORT_REQ, CLK ──► PD, SHORT, READY
```

## Results

Figures from the CI run of .ci/run on a clean clone of this design (`signoff run` on signoff/stim.toml and signoff/stim_core.toml, both SIGNOFF PASS), worst over the five corners (tt, ss, ff, sf, fs) and, for trim and the mismatch glitch row, ten samples per corner. stim_core (the transconductor and CMFB) is simulated from the netlist extracted from its layout in every row of the channel; stim_opamp, stim_bias, stim_short and stim_trim_dac are schematics with estimated wire loads. The datasheet (doc/datasheet.md) gives every row at each corner.

| Row | Limit | Worst | Where | Simulated |
|---|---|---|---|---|
| Nonlinearity, ±2 mA sweep | ≤ 1.5 % | 0.64 % | ff | extracted core |
| Nonlinearity, stretch | ≤ 0.75 % | 0.64 % | ff | extracted core |
| Core alone, nonlinearity (stim_core configuration) | ≤ 1.5 % | 0.66 % | ff | extracted core alone |
| Offset after trim | ≤ 5 µA | 1.34 µA | fs, sample 2 | extracted core |
| Net charge of a trimmed 2 mA, 100 µs pair | ≤ 1 % | 0.123 % | sf | extracted core |
| Wake-up to 1 % of final current | ≤ 20 µs | 15.7 µs | ss | extracted core |
| Glitch during wake, sleep and a zero-drive release | ≤ 20 µA | 3.69 µA | fs | extracted core |
| Glitch over mismatch (own row) | ≤ 20 µA | 13.5 µA | fs, sample 2 | extracted core |
| Power-down current | ≤ 2 µA | 0.038 µA | ff | extracted core |
| Quiescent current | ≤ 4 mA | 3.69 mA | tt | extracted core |
| CMFB phase margin at ss | ≥ 50° | 69.3° | ss | extracted core |
| CM and replica loops, every corner | ≥ 45° | 58.5° | ff | extracted core |
| Op-amp loops | ≥ 45° | 77.2° | ff | extracted core |
| Channel amplitude error at tt | ≤ 5 % | 0.28 % | tt | extracted core |
| Channel amplitude error | ≤ 15 % | 6.98 % | ff | extracted core |
| Model against the transistors at half scale | ≤ 2 % | 0.63 % | ff | model against extracted core |
| Sequencer bench failures | 0 | 0 | no corner | RTL and model in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | no corner | RTL in Icarus |
| Sequencer setup slack, 5 % derate | ≥ 0 ns | 797 ns | slow and fast Liberty | routed layout |
| Sequencer hold slack, 5 % derate | ≥ 0 ns | 0.158 ns | slow and fast Liberty | routed layout |
| Sequencer violations after detailed routing | 0 | 0 | | routed layout |
| Current at ±1 V (own row) | ≥ 2 mA | 2.16 mA | sf | extracted core |
| Least Vds − Vdsat at ±2 mA (own row) | ≥ 0.1 V | 0.16 V | sf | extracted core |
| VIN at a rail (own row) | ≤ 3 mA | 2.90 mA | fs | extracted core |
| Output common mode at zero drive (own row) | ≤ 20 mV | 14.3 mV | sf | extracted core |
| Op-amp error over ±1 V (own row) | ≤ 2 mV | 0.80 mV | ff | extracted core |

The untrimmed offset spreads from 0.05 to 26.7 µA over the same 50 samples. stim_core is clean in DRC, matches in LVS and has an area of 221,660 µm². Four planted faults are caught in the same run: a bias mirror drawn ten times wide (quiescent current), an op-amp output sink drawn at its tail's size (model agreement), a dummy gate on a signal net in the core's layout (LVS) and a sequencer that powers down on the same edge as it shorts (sequencer bench). signoff/pending is empty. The crossings of the ranges are in doc/crossings.md, and the records on the model (trim over every code, a 1000-pair train) in doc/records.md.

The nominal transfer is 2.5 mA/V at 27 C and falls with temperature as the output pair's mobility does, so the input for 2 mA is 0.80 V × (T / 300 K)^0.9, at most 0.94 V at 85 C. With ±1 V in, the electrode carries 2.16 mA at sf and 2.58 mA at fs. SHORT_REQ must fall at least 5 µs before the first edge of a pulse (3 clock cycles of synchroniser and register plus 2 µs of release).

![electrode current, channel bench at tt](doc/channel_tt.png)

![stim_core layout](doc/stim_core_layout.png)

## Commands

The main job, the channel bench at tt (wake, a ±2 mA pair, sleep under stim_seq) with a plot of the electrode current in doc/channel_tt.png:

    make channel

It installs matplotlib on first use. The tests (measurement, model and flow-report tests, the sequencer bench, the model's Icarus test, the channel test at tt, then `signoff run` whole on each configuration in signoff/, which also takes stim_seq through the OpenROAD flow):

    make test

The layout of stim_core (written to build/layout/) and its picture, and the crossings of the ranges (outside CI, recorded in doc/crossings.md):

    make layout
    make layout-plot
    make crossings

stim_seq through the stock OpenROAD-flow-scripts flow on sky130hd (work under build/flow, about a minute), printing its worst setup and hold slack and the violations left after detailed routing:

    make flow

The records too long for CI, on the model (the trim calibration over every code and sign, and a 1000-pair train, at each corner), written to doc/records.md, and the datasheet's plots, from bench runs made by the target:

    make records
    make plots

After a whole `signoff run` of both configurations, `python3 tools/datasheet.py` fills the datasheet's generated tables from build/signoff.

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 (XSPICE d_cosim), xschem, Magic, Netgen, KLayout's Python module (for the layout picture), Icarus Verilog 13, OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) with OpenROAD, Yosys and KLayout, Python 3 with NumPy (matplotlib for the plots) and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | Leaf schematics, drawn in xschem, with the reason for each device's size beside it. The Makefile netlists them. |
| layout/ | stim_core.tcl, the Magic script that places and wires the drawn core |
| spice/ | stim_drive, stim_channel and the sequencer's co-simulation harness |
| rtl/ | stim_seq.sv and stim_channel_model.sv, the real-number model |
| flow/ | The sequencer's flow configuration and SDC for sky130hd |
| benches/ | ngspice decks, the trim, biphasic, wake and model command benches, and the Icarus testbenches of the sequencer, the model bench and the records |
| tools/ | Bench measurements, plots, the sequencer's flow script, the records and the datasheet tables |
| tests/ | Own tests (Python, and the model's Icarus test), known misses, planted fault patches |
| signoff/ | Configurations, locked limits, pending list, the crossings configuration |
| doc/ | Datasheet, design review, design notes, records, crossings, the stretch attempts |
