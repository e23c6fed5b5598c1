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

Figures from the CI run of .ci/run on a clean clone of commit aaf8712 (21 min 14 s of wall time on 8 cores, with an empty HOME): `signoff run` of signoff/stim.toml ends in SIGNOFF OPEN with only rows on signoff/pending failing, and of signoff/stim_core.toml in SIGNOFF PASS, so the channel is not signed off. A second CI run on a clean clone, of commit 305214e (which only makes tools/measure.py read the double-injection tables alone, and changes documents), took 22 min 51 s and gave every row the same figure. Each row's worst figure is over the five corners (tt, ss, ff, sf, fs), its mismatch samples and its bias and latch conditions, with where it fell. stim_core (the transconductor and CMFB) is simulated from the netlist extracted from its layout, with each device's fingers merged, in every row of the channel; stim_opamp, stim_bias, stim_short and stim_trim_dac are schematics with estimated wire loads, and the leaf rows simulate their leaf alone. The table is written by tools/datasheet.py from that run; the datasheet (doc/datasheet.md) gives every row at each corner.

<!-- GENERATED RESULTS: tools/datasheet.py writes this table from a whole signoff run -->
| Row | Limit | Worst | Where | Simulated | Status |
|---|---|---|---|---|---|
| nonlinearity | ≤ 1.5 % | 0.719 % | ff | extracted core, other leaves schematic | met |
| nonlinearity_stretch | ≤ 0.75 % | 0.719 % | ff | extracted core, other leaves schematic | met |
| offset_trimmed | ≤ 5 uA | 1.212 uA | ff sample 3 | extracted core, other leaves schematic | met |
| offset_untrimmed | reported uA | 15.4 uA | fs sample 3 | extracted core, other leaves schematic | reported |
| net_charge | ≤ 1 % | 0.1702 % | ss | extracted core, other leaves schematic | met |
| wake_time | ≤ 20 us | 15.66 us | ss | extracted core, other leaves schematic | met |
| wake_glitch | ≤ 20 uA | 7.043 uA | fs | extracted core, other leaves schematic | met |
| powerdown_current | ≤ 2 uA | 0.0386 uA | ff | extracted core, other leaves schematic | met |
| quiescent_current | ≤ 4 mA | 3.488 mA | tt | extracted core, other leaves schematic | met |
| cmfb_phase_margin | ≥ 50 deg | 55.69 deg | ss | extracted core, other leaves schematic | met |
| channel_typical | ≤ 5 % | 0.1096 % | tt | extracted core, other leaves schematic | met |
| channel | ≤ 15 % | 0.1528 % | ss | extracted core, other leaves schematic | met |
| cmfb_stability | ≥ 45 deg | 53.72 deg | fs | extracted core, other leaves schematic | met |
| drive_stability | ≥ 45 deg | 59.68 deg | ff | extracted core, other leaves schematic | met |
| model_agreement | ≤ 2 % | 1.846 % | ff | model against extracted core | met |
| sequencer_bench | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_reset | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_setup_slack | ≥ 0 ns | 797.2 ns | tt | routed layout | met |
| sequencer_hold_slack | ≥ 0 ns | 0.1581 ns | tt | routed layout | met |
| sequencer_route | ≤ 0  | 0 | tt | routed layout | met |
| one_volt_current | ≥ 2 mA | 2.097 mA | sf | extracted core, other leaves schematic | met |
| headroom | ≥ 0.1 V | 0.1638 V | sf | extracted core, other leaves schematic | met |
| overload | ≤ 3 mA | 2.54 mA | fs | extracted core, other leaves schematic | met |
| cm_error | ≤ 20 mV | 1.167 mV | sf | extracted core, other leaves schematic | met |
| wake_glitch_mismatch | ≤ 20 uA | 10.4 uA | fs sample 8 | extracted core, other leaves schematic | met |
| model_agreement_typical | ≤ 2 % | 1.745 % | tt | model against extracted core | met |
| drive_error | ≤ 2 mV | 0.6617 mV | ff | stim_drive schematic alone | met |
| cm_error_crossings | ≤ 20 mV | 1.002 mV | ff | extracted core, other leaves schematic, passives crossed | met |
| drive_error_mismatch | ≤ 2 mV | 1.144 mV | ff sample 3 | stim_drive schematic alone | met |
| short_on_resistance | ≤ 50 Ohm | 30.08 Ohm | sf | stim_short schematic alone | met |
| trim_dac_dnl | ≤ 0.5 LSB | 0.1197 LSB | fs sample 3 | stim_trim_dac schematic alone | met |
| opamp_follower_margin | ≥ 45 deg | 57.16 deg | ff | stim_opamp schematic alone | met |
| bias_copies | ≤ 5 % | 0.6459 % | ff | stim_bias schematic alone | met |
| cm_error_mismatch | ≤ 20 mV | 7.046 mV | fs sample 10 | extracted core, other leaves schematic | met |
| headroom_mismatch | ≥ 0.1 V | 0.1526 V | sf sample 3 | extracted core, other leaves schematic | met |
| headroom_range | ≥ 0.1 V | 0.1125 V | sf | extracted core, other leaves schematic | met |
| headroom_range_bias | ≥ 0.1 V | 0.05239 V | ss ibias_scale=1.05 | extracted core, other leaves schematic | missed, pending |
| cm_error_bias | ≤ 20 mV | 1.071 mV | ff ibias_scale=1.05 | extracted core, other leaves schematic | met |
| headroom_bias | ≥ 0.1 V | 0.1583 V | ss ibias_scale=0.95 | extracted core, other leaves schematic | met |
| cmfb_stability_bias | ≥ 45 deg | 55.68 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| cmfb_phase_margin_bias | ≥ 50 deg | 55.68 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| drive_stability_bias | ≥ 45 deg | 55.13 deg | ff ibias_scale=0.95 | extracted core, other leaves schematic | met |
| overload_mismatch | ≤ 3 mA | 2.645 mA | fs sample 3 | extracted core, other leaves schematic | met |
| overload_step | ≤ 3 mA | 4.058 mA | fs | extracted core, other leaves schematic | missed, pending |
| dvdd_absent | ≤ 1 uA | 0.07792 uA | ss pd_latch=0 short_latch=0 trim_latch=1 | extracted core, other leaves schematic | met |
| powerdown_nodes | ≤ 1 MOhm | 0.097 MOhm | sf | extracted core, other leaves schematic | met |
| net_charge_mismatch | ≤ 1 % | 0.8381 % | tt sample 4 | extracted core, other leaves schematic | met |
| transfer_knee | ≥ 0.9  | 0.9356 | sf | extracted core, other leaves schematic | met |
| core_nonlinearity | ≤ 1.5 % | 0.7219 % | ff | extracted core alone | met |
<!-- END RESULTS -->

Two rows are missed and stand on signoff/pending with their figures, neither of them a locked row of the specification. Every locked row is met at every corner, the stretch row included (0.719% at ff against 0.75%). The output common mode is held by a fast CMFB pair and a slow integrating pair beside it, so over 10 mismatch samples at every corner it stays within 7.05 mV of VMID and the output stacks keep at least 0.153 V of headroom at ±2 mA. The op-amps' input pairs and mirrors are sized for offset, so the drive's error over mismatch is at most 1.14 mV. With DVDD absent the PD and SHORT level shifters fall to power-down and the short closed, and the trim latches are cleared, from each of the eight starts (0.078 µA into the electrode at worst), and no node of the channel is held only by leakage in power-down (0.097 MΩ to a rail at worst). The clamp holds each half near 2.5 mA, so the transfer is straight to ±2.2 mA at every corner (knee ratio at least 0.9356), and the output stacks keep 0.113 V of headroom at ±1 V of input (sf).

The rows still missed are the peak current on a step of VIN to a rail (4.06 mA at fs), for which seven recorded attempts (doc/attempts/) did not bring it under 3 mA with the transfer straight, and the headroom at ±1 V with IBIAS 5% high (0.052 V at ss), an own row added at the end of this work: of its three recorded attempts, the one that meets it lowers VCN and takes the locked stretch row to 0.760% at ff, so it was not kept. One own item of this design is open as well: every operating point still falls back to gmin stepping.

Before trim, the offset reached 15.4 µA (fs, sample 3, CI run of aaf8712, extracted core) over ten mismatch samples, the same ten at each corner. Ten samples do not bound it, and other samples exceed it. At most 1.21 µA is left after trim. stim_core is clean in DRC, matches in LVS and has an area of 368,150 µm²; the slow CM path and the longer source pair MSPR/MSPM added most of the growth. Five planted faults are caught in the same run: a bias mirror drawn ten times wide (quiescent current), an op-amp output sink drawn at its tail's size and a model that takes the trim sign the wrong way round (both the model's agreement at tt), a dummy gate on a signal net in the core's layout (LVS) and a sequencer that powers down on the same edge as it shorts (sequencer bench). doc/crossings.md was last run on commit f01b984, before this circuit, so its figures are not of this design. The datasheet's plots and the layout picture were made again by `make plots` on this circuit (commit aaf8712 with the documents of this run), while doc/records.md is still from `make records` on commit 945f6a7 and was not made again.

The transfer is 2.41 mA/V at tt and 2.11 (sf) to 2.61 mA/V (fs) over the corners (model bench, CI run of aaf8712) and falls with temperature as the output pair's mobility does, while the corners move Vt, so the input for ±2 mA differs at each corner; the datasheet's transfer table gives it, as found on the channel by the channel bench. With ±1 V in, the electrode carries at least 2.10 mA (sf). SHORT_REQ must fall at least 5 µs before the first edge of a pulse (3 clock cycles of synchroniser and register plus 2 µs of release).

![electrode current, channel bench at tt](doc/channel_tt.png)

![stim_core layout](doc/stim_core_layout.png)

## Cost of the CI run

The CI run of commit aaf8712 took 21 min 14 s of wall time on 8 cores, against 13 min 19 s for commit 945f6a7, whose figures this README gave before. `make test` builds the netlists, the layout, its extraction with the fingers merged and the sequencer, runs the own tests (179 Python tests, the sequencer bench and the model's Icarus test) and the channel tests (81 s, most of which copy the project into a folder whose path has capitals and run wake there), then runs both configurations side by side: the channel's (stim.toml) took 1097 s for its rows and 73 s for its four faults, and the drawn core's (stim_core.toml) DRC, LVS, extraction, its row and its fault ran inside the channel's run.

Each row below sums the wall time of every run of that bench in the channel's configuration, from the times of the files in its run folder. The runs share the 8 cores, so each is slower than it would be alone. The sum rose from 79 minutes (945f6a7) to 142: net_charge_mismatch runs over 10 samples instead of 5, the floating bench is new, the loop benches run two injections for each loop, and the core carries the slow CM path, the larger source pair and the power-down switches (130 merged MOS groups against 104).

| Bench | Runs | Seconds, aaf8712 | Share |
|---|---|---|---|
| wake | 55 | 2,199 | 26% |
| pair | 50 | 1,297 | 15% |
| operating_point | 61 | 903 | 11% |
| cmfb_loop | 9 | 685 | 8% |
| floating | 5 | 547 | 6% |
| trim | 50 | 453 | 5% |
| drive_error | 55 | 405 | 5% |
| drive_loop | 9 | 393 | 5% |
| overload | 55 | 386 | 5% |
| biphasic | 5 | 269 | 3% |
| channel | 5 | 238 | 3% |
| model | 5 | 200 | 2% |
| trim_dac | 50 | 163 | 2% |
| no_dvdd | 40 | 135 | 2% |
| sequencer_flow | 1 | 80 | 1% |
| linearity | 5 | 70 | 1% |
| overload_step | 5 | 51 | 1% |
| quiescent | 1 | 7 | 0% |
| powerdown | 1 | 6 | 0% |
| crossing | 2 | 6 | 0% |
| opamp | 5 | 5 | 0% |
| short_switch | 5 | 5 | 0% |
| bias | 5 | 3 | 0% |
| sequencer_bench | 1 | 0 | 0% |
| all benches | 485 | 8,507 | |

## Commands

The main job, the channel bench at tt (wake, a ±2 mA pair, sleep under stim_seq) with a plot of the electrode current in doc/channel_tt.png:

    make channel

It installs matplotlib on first use, and is not part of CI, whose sign-off run holds the same bench at every corner. The tests (measurement, bench, model and flow-report tests, the sequencer bench, the model's Icarus test, the channel test at tt, then `signoff run` whole on each configuration in signoff/, side by side, which also takes stim_seq through the OpenROAD flow):

    make test

The layout of stim_core (written to build/layout/) and its picture, and every bench at the crossings of the ranges (outside CI, about 7 minutes on commit f01b984, recorded in doc/crossings.md):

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
| doc/ | Datasheet, design review, design notes, records, crossings, the recorded attempts on the stretch and overload step rows |
