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

The table below is written by tools/datasheet.py from a whole `signoff run` of both configurations. Until the next CI run fills it, the figures of this design are those of single-bench runs quoted in signoff/pending and doc/crossings.md.

<!-- GENERATED RESULTS: tools/datasheet.py writes this table from a whole signoff run -->
<!-- END RESULTS -->

![electrode current, channel bench at tt](doc/channel_tt.png)

![stim_core layout](doc/stim_core_layout.png)

## Cost of the CI run

Not yet measured on this design.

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
