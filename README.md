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

Figures from the CI run of .ci/run on a clean clone of commit 945f6a7 (13 min 19 s of wall time on 8 cores): `signoff run` of signoff/stim.toml ends in SIGNOFF OPEN with only rows on signoff/pending failing, and of signoff/stim_core.toml in SIGNOFF PASS, so the channel is not signed off. A second CI run on a clean clone, of commit ae470e2 (which changes only an indentation in tools/measure.py and text), took 12 min 2 s and gave every row the same figure. Each row's worst figure is over the five corners (tt, ss, ff, sf, fs), its mismatch samples and its bias and latch conditions, with where it fell. stim_core (the transconductor and CMFB) is simulated from the netlist extracted from its layout, with each device's fingers merged, in every row of the channel; stim_opamp, stim_bias, stim_short and stim_trim_dac are schematics with estimated wire loads, and the leaf rows simulate their leaf alone. The table is written by tools/datasheet.py from that run; the datasheet (doc/datasheet.md) gives every row at each corner.

<!-- GENERATED RESULTS: tools/datasheet.py writes this table from a whole signoff run -->
| Row | Limit | Worst | Where | Simulated | Status |
|---|---|---|---|---|---|
| nonlinearity | ≤ 1.5 % | 0.7452 % | ff | extracted core, other leaves schematic | met |
| nonlinearity_stretch | ≤ 0.75 % | 0.7452 % | ff | extracted core, other leaves schematic | met |
| offset_trimmed | ≤ 5 uA | 1.249 uA | ff sample 7 | extracted core, other leaves schematic | met |
| offset_untrimmed | reported uA | 29.05 uA | fs sample 2 | extracted core, other leaves schematic | reported |
| net_charge | ≤ 1 % | 0.1307 % | sf | extracted core, other leaves schematic | met |
| wake_time | ≤ 20 us | 15.68 us | ss | extracted core, other leaves schematic | met |
| wake_glitch | ≤ 20 uA | 6.824 uA | fs | extracted core, other leaves schematic | met |
| powerdown_current | ≤ 2 uA | 0.03943 uA | ff | extracted core, other leaves schematic | met |
| quiescent_current | ≤ 4 mA | 3.346 mA | tt | extracted core, other leaves schematic | met |
| cmfb_phase_margin | ≥ 50 deg | 57.62 deg | ss | extracted core, other leaves schematic | met |
| channel_typical | ≤ 5 % | 0.1195 % | tt | extracted core, other leaves schematic | met |
| channel | ≤ 15 % | 0.1641 % | ss | extracted core, other leaves schematic | met |
| cmfb_stability | ≥ 45 deg | 55.78 deg | fs | extracted core, other leaves schematic | met |
| drive_stability | ≥ 45 deg | 74.84 deg | ff | extracted core, other leaves schematic | met |
| model_agreement | ≤ 2 % | 1.722 % | ff | model against extracted core | met |
| sequencer_bench | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_reset | ≤ 0  | 0 | tt | RTL and model in Icarus | met |
| sequencer_setup_slack | ≥ 0 ns | 797.2 ns | tt | routed layout | met |
| sequencer_hold_slack | ≥ 0 ns | 0.1581 ns | tt | routed layout | met |
| sequencer_route | ≤ 0  | 0 | tt | routed layout | met |
| one_volt_current | ≥ 2 mA | 2.096 mA | sf | extracted core, other leaves schematic | met |
| headroom | ≥ 0.1 V | 0.1955 V | ss | extracted core, other leaves schematic | met |
| overload | ≤ 3 mA | 2.528 mA | fs | extracted core, other leaves schematic | met |
| cm_error | ≤ 20 mV | 18.04 mV | sf | extracted core, other leaves schematic | met |
| wake_glitch_mismatch | ≤ 20 uA | 17.95 uA | fs sample 6 | extracted core, other leaves schematic | met |
| model_agreement_typical | ≤ 2 % | 1.631 % | tt | model against extracted core | met |
| drive_error | ≤ 2 mV | 0.8899 mV | ff | stim_drive schematic alone | met |
| cm_error_crossings | ≤ 20 mV | 16.56 mV | ss | extracted core, other leaves schematic, passives crossed | met |
| drive_error_mismatch | ≤ 2 mV | 8.523 mV | ff sample 4 | stim_drive schematic alone | missed, pending |
| short_on_resistance | ≤ 50 Ohm | 30.08 Ohm | sf | stim_short schematic alone | met |
| trim_dac_dnl | ≤ 0.5 LSB | 0.1107 LSB | fs sample 7 | stim_trim_dac schematic alone | met |
| opamp_follower_margin | ≥ 45 deg | 73.51 deg | ff | stim_opamp schematic alone | met |
| bias_copies | ≤ 5 % | 0.6459 % | ff | stim_bias schematic alone | met |
| cm_error_mismatch | ≤ 20 mV | 437.6 mV | fs sample 9 | extracted core, other leaves schematic | missed, pending |
| headroom_mismatch | ≥ 0.1 V | -0.05815 V | sf sample 9 | extracted core, other leaves schematic | missed, pending |
| headroom_range | ≥ 0.1 V | 0.1057 V | ss | extracted core, other leaves schematic | met |
| cm_error_bias | ≤ 20 mV | 11.18 mV | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| headroom_bias | ≥ 0.1 V | 0.1808 V | ss ibias_scale=0.95 | extracted core, other leaves schematic | met |
| cmfb_stability_bias | ≥ 45 deg | 57.58 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| cmfb_phase_margin_bias | ≥ 50 deg | 57.58 deg | ss ibias_scale=1.05 | extracted core, other leaves schematic | met |
| drive_stability_bias | ≥ 45 deg | 72.86 deg | ff ibias_scale=0.95 | extracted core, other leaves schematic | met |
| overload_mismatch | ≤ 3 mA | 2.619 mA | fs sample 1 | extracted core, other leaves schematic | met |
| overload_step | ≤ 3 mA | 4.444 mA | fs | extracted core, other leaves schematic | missed, pending |
| dvdd_absent | ≤ 1 uA | 77.48 uA | ff pd_latch=0 short_latch=0 trim_latch=1 | extracted core, other leaves schematic | missed, pending |
| net_charge_mismatch | ≤ 1 % | 0.7431 % | fs sample 3 | extracted core, other leaves schematic | met |
| transfer_knee | ≥ 0.9  | 0.9375 | sf | extracted core, other leaves schematic | met |
| core_nonlinearity | ≤ 1.5 % | 0.7492 % | ff | extracted core alone | met |
<!-- END RESULTS -->

Five rows are missed and stand on signoff/pending with their figures, none of them a locked row of the specification. Every locked row is met at every corner, the stretch row included (0.745% at ff against 0.75%). The clamp compares each half's net current with its own copy of IBIAS on a high-impedance node and holds it near 2.5 mA, so the transfer is straight to ±2.2 mA at every corner (knee ratio at least 0.9375), and the IBIAS copies are cascoded to within 0.65% of the pin. The output stacks keep 0.106 V of headroom at ±1 V of input at ss. The rows still missed are the output common mode and headroom over mismatch, the op-amps' error over mismatch, a start with DVDD absent, and the peak current on a step of VIN to a rail (4.44 mA at fs): the gate clamp acts about 0.6 µs after the step, and seven recorded attempts (doc/attempts/), three on the gate clamp and four with a limiter inside the op-amp loops, did not bring it under 3 mA with the transfer straight, so the row stays pending with its best figure. One own item of this design is open as well: every operating point still falls back to gmin stepping, now 0.6 to 0.8 s of analysis each (single operating points at tt, extracted core).

The untrimmed offset spreads from 0.36 to 29.1 µA over the 50 samples of the trim rows. stim_core is clean in DRC, matches in LVS and has an area of 253,790 µm². Five planted faults are caught in the same run: a bias mirror drawn ten times wide (quiescent current), an op-amp output sink drawn at its tail's size and a model that takes the trim sign the wrong way round (both the model's agreement at tt), a dummy gate on a signal net in the core's layout (LVS) and a sequencer that powers down on the same edge as it shorts (sequencer bench). doc/crossings.md was rerun on commit f01b984, which has this circuit; two of its figures miss at the crossings and stand on signoff/pending (the headroom at ±1 V, 0.089 V at ss_rlow, and the stretch row, 0.840% at ff_low). doc/records.md and the datasheet's plots were made again by `make records` and `make plots` on commit 945f6a7 (models and benches at nominal devices, extracted core).

The transfer is 2.40 mA/V at tt (model bench, CI run of 945f6a7) and falls with temperature as the output pair's mobility does, while the corners move Vt, so the input for ±2 mA differs at each corner; the datasheet's transfer table gives it, as found on the channel by the channel bench. With ±1 V in, the electrode carries at least 2.10 mA (sf). SHORT_REQ must fall at least 5 µs before the first edge of a pulse (3 clock cycles of synchroniser and register plus 2 µs of release).

![electrode current, channel bench at tt](doc/channel_tt.png)

![stim_core layout](doc/stim_core_layout.png)

## Cost of the CI run

The CI run of commit 945f6a7 took 13 min 19 s of wall time on 8 cores, against 33 min 36 s for commit e6d85ba, whose figures this README gave before. `make test` first builds the netlists, the layout, its extraction with the fingers merged and the sequencer (about 1 min), runs the own tests (166 Python tests in 3 s, the sequencer bench and the model's Icarus test) and the channel tests (100 s, most of which copy the project into a folder whose path has capitals and run wake there), then runs both configurations side by side: the channel's (stim.toml) took 622 s for its rows (1768 s before) and 43 s for its four faults (110 s), and the drawn core's (stim_core.toml) about 2 min for DRC, LVS, extraction, its row and its fault, inside the channel's run.

Each row below sums the wall time of every run of that bench in the channel's configuration, from the times of the files in its run folder, for the two runs. The runs share the 8 cores, so each is slower than it would be alone. The sum fell from 229 to 79 minutes of runs. Most of the fall comes from the netlist of the drawn core: Magic extracts each finger of a device as a device of its own (640 MOS), and tools/merge_fingers.py writes each group of parallel fingers as one device with m set to their count (104 MOS), which gave the same node voltages to within 10 pV (one operating point of the wake bench's trim search at tt, single runs of both netlists; Layout notes, Simulated netlist) and the same mismatch spread for each device as a whole, though not the same draws, so the figures over mismatch samples moved (cm_error_mismatch from 346 to 438 mV at fs sample 9, net_charge_mismatch from 0.992% to 0.743%). The step bench runs longer per corner than before, since it now records 5 µs past each step so that the step to VSS settles and the row has a figure. An operating point of the channel still falls back to gmin stepping, but that costs 0.6 to 0.8 s of analysis now against about 2 s with Magic's netlist (single operating points at tt, extracted core; Design notes, Failures met).

| Bench | Runs | Seconds, e6d85ba | Seconds, 945f6a7 | Share, 945f6a7 |
|---|---|---|---|---|
| wake | 55 | 4,869 | 1,484 | 31% |
| operating_point | 59 | 1,663 | 527 | 11% |
| trim | 50 | 1,114 | 393 | 8% |
| drive_error | 55 | 307 | 347 | 7% |
| pair | 25 | 1,131 | 346 | 7% |
| cmfb_loop | 9 | 1,114 | 308 | 6% |
| biphasic | 5 | 633 | 230 | 5% |
| overload | 55 | 679 | 222 | 5% |
| channel | 5 | 460 | 202 | 4% |
| drive_loop | 9 | 587 | 173 | 4% |
| model | 5 | 392 | 136 | 3% |
| trim_dac | 50 | 102 | 113 | 2% |
| no_dvdd | 40 | 328 | 81 | 2% |
| sequencer_flow | 1 | 75 | 78 | 2% |
| linearity | 5 | 158 | 64 | 1% |
| overload_step | 5 | 80 | 26 | 1% |
| powerdown | 1 | 18 | 7 | 0% |
| quiescent | 1 | 15 | 6 | 0% |
| crossing | 2 | 9 | 4 | 0% |
| opamp | 5 | 4 | 4 | 0% |
| short_switch | 5 | 4 | 4 | 0% |
| bias | 5 | 2 | 2 | 0% |
| sequencer_bench | 1 | 0 | 0 | 0% |
| all benches | 453 | 13,745 | 4,757 | |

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
