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

Schematic figures (xschem netlists with junction areas, estimated wire loads in the SPICE levels) from one `signoff run signoff/stim.toml` on this commit's design, worst over the five corners (tt, ss, ff, sf, fs) and, for trim, ten mismatch samples per corner. Nothing is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Nonlinearity, ±2 mA sweep | ≤ 1.5 % | 1.30 % | ff |
| Nonlinearity, stretch | ≤ 0.75 % | 1.30 % (missed) | ff |
| Offset after trim | ≤ 5 µA | 1.34 µA | ff, sample 3 |
| Offset before trim (spread) | reported | 22.9 µA largest | |
| Net charge of a trimmed 2 mA, 100 µs pair | ≤ 1 % | 0.136 % | sf |
| Wake-up to 1 % of final current | ≤ 20 µs | 15.6 µs | ss |
| Glitch during wake and sleep | ≤ 20 µA | 1.54 µA | ff |
| Power-down current | ≤ 2 µA | 0.037 µA | ff |
| Quiescent current | ≤ 4 mA | 2.63 mA | tt |
| CMFB phase margin at ss | ≥ 50° | 57.2° | ss |
| Channel amplitude error at tt | ≤ 5 % | 1.40 % | tt |
| Channel amplitude error | ≤ 15 % | 7.37 % | ff |
| Op-amp loop phase margin | ≥ 45° | 45.5° | ff |

The model and the sequencer's sign-off rows are not built yet and stand in signoff/pending.

The nominal transfer is 2.5 mA/V at 27 C and falls with temperature as the output pair's mobility does, so the input for 2 mA is 0.80 V × (T / 300 K)^0.9, at most 0.94 V at 85 C. SHORT_REQ must fall at least 5 µs before the first edge of a pulse (3 clock cycles of synchroniser and register plus 2 µs of release).

![electrode current, channel bench at tt](doc/channel_tt.png)

## Commands

The main job, the channel bench at tt (wake, a ±2 mA pair, sleep under stim_seq) with a plot of the electrode current in doc/channel_tt.png:

    make channel

The tests (measurement tests, schematic freshness, the sequencer's Icarus test, the channel tests at tt, then `signoff run` whole on each configuration in signoff/):

    make test

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 (XSPICE d_cosim), xschem, Icarus Verilog 13, Python 3 with NumPy (matplotlib for the plot) and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | Leaf cells as hand-written device lists, one subcircuit each, with a sizing reason per device |
| xschem/ | The leaf schematics, generated from cells/ by tools/cir2sch.py and netlisted by the Makefile |
| spice/ | stim_drive, stim_channel and the sequencer's co-simulation harness |
| rtl/ | stim_seq.sv |
| benches/ | ngspice decks and the trim and biphasic command benches |
| tools/ | Schematic generator, bench measurements, plot |
| tests/ | Own tests, known misses, planted fault patches |
| signoff/ | Configuration, locked limits, pending list |
| doc/ | Design review, design notes |
