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

Figures from the CI run of .ci/run on a clean clone of commit e6d85ba (33 min 36 s of wall time on 8 cores): `signoff run` of signoff/stim.toml ends in SIGNOFF OPEN with only rows on signoff/pending failing, and of signoff/stim_core.toml in SIGNOFF PASS, so the channel is not signed off. Each row's worst figure is over the five corners (tt, ss, ff, sf, fs), its mismatch samples and its bias and latch conditions, with where it fell. stim_core (the transconductor and CMFB) is simulated from the netlist extracted from its layout in every row of the channel; stim_opamp, stim_bias, stim_short and stim_trim_dac are schematics with estimated wire loads, and the leaf rows simulate their leaf alone. The table is written by tools/datasheet.py from that run; the datasheet (doc/datasheet.md) gives every row at each corner.

<!-- GENERATED RESULTS: tools/datasheet.py writes this table from a whole signoff run -->
| Row | Limit | Worst | Where | Simulated | Status |
|---|---|---|---|---|---|
| nonlinearity | ≤ 1.5 % | 0.7459 % | ff | extracted core, other leaves schematic | met |
| nonlinearity_stretch | ≤ 0.75 % | 0.7459 % | ff | extracted core, other leaves schematic | met |
| offset_trimmed | ≤ 5 uA | 1.257 uA | fs sample 7 | extracted core, other leaves schematic | met |
| offset_untrimmed | reported uA | 35.18 uA | fs sample 1 | extracted core, other leaves schematic | reported |
| net_charge | ≤ 1 % | 0.1331 % | sf | extracted core, other leaves schematic | met |
| wake_time | ≤ 20 us | 15.68 us | ss | extracted core, other leaves schematic | met |
| wake_glitch | ≤ 20 uA | 6.828 uA | fs | extracted core, other leaves schematic | met |
| powerdown_current | ≤ 2 uA | 0.03944 uA | ff | extracted core, other leaves schematic | met |
| quiescent_current | ≤ 4 mA | 3.346 mA | tt | extracted core, other leaves schematic | met |
| cmfb_phase_margin | ≥ 50 deg | 57.64 deg | ss | extracted core, other leaves schematic | met |
| channel_typical | ≤ 5 % | 0.122 % | tt | extracted core, other leaves schematic | met |
| channel | ≤ 15 % | 0.1637 % | ss | extracted core, other leaves schematic | met |
| cmfb_stability | ≥ 45 deg | 55.75 deg | fs | extracted core, other leaves schematic | met |
| drive_stability | ≥ 45 deg | 74.83 deg | ff | extracted core, other leaves schematic | met |
| model_agreement | ≤ 2 % | 1.717 % | ff | model against extracted core | met |
| sequencer_bench | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_reset | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_setup_slack | ≥ 0 ns | 797.2 ns | tt | routed layout | met |
| sequencer_hold_slack | ≥ 0 ns | 0.1581 ns | tt | routed layout | met |
| sequencer_route | ≤ 0  | 0 | tt | routed layout | met |
| one_volt_current | ≥ 2 mA | 2.093 mA | sf | extracted core, other leaves schematic | met |
| headroom | ≥ 0.1 V | 0.1427 V | ss | extracted core, other leaves schematic | met |
| overload | ≤ 3 mA | 2.527 mA | fs | extracted core, other leaves schematic | met |
| cm_error | ≤ 20 mV | 18 mV | sf | extracted core, other leaves schematic | met |
| wake_glitch_mismatch | ≤ 20 uA | 17.26 uA | fs sample 1 | extracted core, other leaves schematic | met |
| model_agreement_typical | ≤ 2 % | 1.63 % | tt | model against extracted core | met |
| drive_error | ≤ 2 mV | 0.8899 mV | ff | stim_drive schematic alone | met |
| cm_error_crossings | ≤ 20 mV | 16.5 mV | ss | extracted core, other leaves schematic, passives crossed | met |
| drive_error_mismatch | ≤ 2 mV | 8.523 mV | ff sample 4 | stim_drive schematic alone | missed, pending |
| short_on_resistance | ≤ 50 Ohm | 30.08 Ohm | sf | stim_short schematic alone | met |
| trim_dac_dnl | ≤ 0.5 LSB | 0.1107 LSB | fs sample 7 | stim_trim_dac schematic alone | met |
| opamp_follower_margin | ≥ 45 deg | 73.51 deg | ff | stim_opamp schematic alone | met |
| bias_copies | ≤ 5 % | 0.6459 % | ff | stim_bias schematic alone | met |
| cm_error_mismatch | ≤ 20 mV | 345.5 mV | fs sample 9 | extracted core, other leaves schematic | missed, pending |
| headroom_mismatch | ≥ 0.1 V | -0.03425 V | sf sample 9 | extracted core, other leaves schematic | missed, pending |
| headroom_range | ≥ 0.1 V | 0.09242 V | ss | extracted core, other leaves schematic | missed, pending |
| cm_error_bias | ≤ 20 mV | 11.14 mV | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| headroom_bias | ≥ 0.1 V | 0.1296 V | ss ibias_scale=0.95 | extracted core, other leaves schematic | met |
| cmfb_stability_bias | ≥ 45 deg | 57.6 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| cmfb_phase_margin_bias | ≥ 50 deg | 57.6 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| drive_stability_bias | ≥ 45 deg | 72.85 deg | ff ibias_scale=0.95 | extracted core, other leaves schematic | met |
| overload_mismatch | ≤ 3 mA | 2.595 mA | fs sample 3 | extracted core, other leaves schematic | met |
| overload_step | ≤ 3 mA | no figure |  | extracted core, other leaves schematic | missed, pending |
| dvdd_absent | ≤ 1 uA | 77.48 uA | ff pd_latch=0 short_latch=0 trim_latch=1 | extracted core, other leaves schematic | missed, pending |
| net_charge_mismatch | ≤ 1 % | 0.992 % | ff sample 3 | extracted core, other leaves schematic | met |
| transfer_knee | ≥ 0.9  | 0.9369 | sf | extracted core, other leaves schematic | met |
| core_nonlinearity | ≤ 1.5 % | 0.75 % | ff | extracted core alone | met |
<!-- END RESULTS -->

Six rows are missed and stand on signoff/pending with their figures, none of them a locked row of the specification. Every locked row is met at every corner, the stretch row included (0.746% at ff against 0.75%). The clamp now compares each half's net current with its own copy of IBIAS on a high-impedance node and holds it near 2.5 mA, so the transfer is straight to ±2.2 mA at every corner (knee ratio at least 0.937), and the IBIAS copies are cascoded to within 0.65% of the pin. The rows still missed are the output common mode and headroom over mismatch, the headroom at ±1 V of input at ss (0.092 V against 0.1 V, since ±1 V now drives 2.48 mA there), the op-amps' error over mismatch, the clamp on a step of VIN to a rail (the bench gives no figure because the step to VSS has not settled by the end of its record, and the limiter inside the op-amp loops is not built), and a start with DVDD absent. Two own items are open as well: every operating point still falls back to gmin stepping, and the CI run takes longer than 30 minutes.

The untrimmed offset spreads from 0.82 to 35.2 µA over the 50 samples of the trim rows. stim_core is clean in DRC, matches in LVS and has an area of 253,790 µm². Five planted faults are caught in the same run: a bias mirror drawn ten times wide (quiescent current), an op-amp output sink drawn at its tail's size and a model that takes the trim sign the wrong way round (both the model's agreement at tt), a dummy gate on a signal net in the core's layout (LVS) and a sequencer that powers down on the same edge as it shorts (sequencer bench). doc/crossings.md and doc/records.md were not rerun on this design, so they describe the channel before the clamp and bias changes, and so do the datasheet's plots.

The transfer is 2.46 mA/V at tt and falls with temperature as the output pair's mobility does, while the corners move Vt, so the input for ±2 mA differs at each corner; the datasheet's transfer table gives it, as found on the channel by the channel bench. With ±1 V in, the electrode carries at least 2.09 mA (sf). SHORT_REQ must fall at least 5 µs before the first edge of a pulse (3 clock cycles of synchroniser and register plus 2 µs of release).

![electrode current, channel bench at tt](doc/channel_tt.png)

![stim_core layout](doc/stim_core_layout.png)

## Cost of the CI run

The CI run of commit e6d85ba took 33 min 36 s of wall time on 8 cores, against 26 min 33 s for commit 48210df before the clamp, the bias copies and the replica loops were changed. `make test` first builds the netlists, the layout and the sequencer (about 1 min), runs the own tests (160 Python tests in 2 s, the sequencer bench and the model's Icarus test) and the channel tests (140 s, of which about 80 s copy the project into a folder whose path has capitals and run wake there), then runs both configurations side by side: the channel's (stim.toml) took 1768 s for its rows and 110 s for its four faults, and the drawn core's (stim_core.toml) about 2 min for DRC, LVS, extraction, its row and its fault, inside the channel's run.

Each row below sums the wall time of every run of that bench in the channel's configuration, from the times of the files in its run folder, for the two runs. The runs share the 8 cores, so each is slower than it would be alone. The sum grew from 192 to 229 minutes of runs. The new clamp adds eight high-impedance nodes and the core grew by its devices, so every bench of the channel is slower, most of all the operating points (every one of which still falls back to gmin stepping) and the wake runs over mismatch.

| Bench | Runs | Seconds, 48210df | Seconds, e6d85ba | Share, e6d85ba |
|---|---|---|---|---|
| wake | 55 | 4,267 | 4,869 | 35% |
| operating_point | 59 | 1,086 | 1,663 | 12% |
| pair | 25 | 860 | 1,131 | 8% |
| trim | 50 | 943 | 1,114 | 8% |
| cmfb_loop | 9 | 904 | 1,114 | 8% |
| overload | 55 | 391 | 679 | 5% |
| biphasic | 5 | 750 | 633 | 5% |
| drive_loop | 9 | 445 | 587 | 4% |
| channel | 5 | 671 | 460 | 3% |
| model | 5 | 344 | 392 | 3% |
| no_dvdd | 40 | 230 | 328 | 2% |
| drive_error | 55 | 237 | 307 | 2% |
| linearity | 5 | 130 | 158 | 1% |
| trim_dac | 50 | 105 | 102 | 1% |
| overload_step | 5 | 56 | 80 | 1% |
| sequencer_flow | 1 | 73 | 75 | 1% |
| powerdown | 1 | 21 | 18 | 0% |
| quiescent | 1 | 15 | 15 | 0% |
| crossing | 2 | 7 | 9 | 0% |
| short_switch | 5 | 4 | 4 | 0% |
| opamp | 5 | 4 | 4 | 0% |
| bias | 5 | 4 | 2 | 0% |
| sequencer_bench | 1 | 1 | 0 | 0% |
| all benches | 453 | 11,548 | 13,745 | |

## Commands

The main job, the channel bench at tt (wake, a ±2 mA pair, sleep under stim_seq) with a plot of the electrode current in doc/channel_tt.png:

    make channel

It installs matplotlib on first use, and is not part of CI, whose sign-off run holds the same bench at every corner. The tests (measurement, bench, model and flow-report tests, the sequencer bench, the model's Icarus test, the channel test at tt, then `signoff run` whole on each configuration in signoff/, side by side, which also takes stim_seq through the OpenROAD flow):

    make test

The layout of stim_core (written to build/layout/) and its picture, and every bench at the crossings of the ranges (outside CI, about 13 minutes, recorded in doc/crossings.md):

    make layout
    make layout-plot
    make crossings

stim_seq through the stock OpenROAD-flow-scripts flow on sky130hd (work under build/flow, about a minute), printing its worst setup and hold slack and the violations left after detailed routing:

    make flow

The records too long for CI, on the model (the trim calibration over every code and sign, and a 1000-pair train, at each corner), written to doc/records.md, and the datasheet's plots, from bench runs made by the target:

    make records
    make plots

After a whole `signoff run` of both configurations, `python3 tools/datasheet.py` fills the datasheet's generated tables and the results table above from build/signoff.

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
| benches/ | ngspice decks, the command benches (trim, biphasic, pair, wake, channel, model, crossing) with the search for the input of a given current, the leaf benches, and the Icarus testbenches of the sequencer, the model bench and the records |
| tools/ | Bench measurements, plots, the sequencer's flow script, the records and the datasheet tables |
| tests/ | Own tests (Python, and the model's Icarus test), known misses, planted fault patches |
| signoff/ | Configurations, locked limits, pending list, the crossings configuration |
| doc/ | Datasheet, design review, design notes, records, crossings, the stretch attempts |
