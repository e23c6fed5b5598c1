# Sequencer flow: stim_seq on sky130hd

stim_seq is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow on the sky130hd platform. tools/seq_flow.py runs `make -f $FLOW_HOME/Makefile` with the design configuration in flow/stim_seq/ and all work under build/flow, then reads the flow's final metrics and prints the three figures of the sequencer rows. FLOW_HOME defaults to /opt/orfs/flow where it is not set.

    make flow
    signoff sim signoff/stim.toml sequencer_flow

The script removes the design's earlier logs, objects, reports and results before each run, so a figure always comes from a layout built in that run. The bench `sequencer_flow` in signoff/stim.toml runs the same script with no_corners, because the flow times the two Liberty corners itself and no SPICE corner bears on it.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| Front end | yosys-slang (SYNTH_HDL_FRONTEND = slang) | the RTL is SystemVerilog with a typed enum and size casts |
| CORNERS | slow fast | timing repair sees both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's slow corner for the 1.8 V domain |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's fast corner |
| DIE_AREA, CORE_AREA | 70 x 70 um, core 10 to 60 um | room for the platform's met4 and met5 stripes (27 um pitch) |
| PLACE_DENSITY | 0.5 | |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero, so the routed slack stays positive |
| OR_SEED | 7 | fixed seed for the detailed router |
| NUM_CORES | 2 | the machine is shared |

Both Liberty files are read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The typical library stays as LIB_FILES for synthesis.

## Constraints

flow/stim_seq/constraint.sdc holds the following:

| Item | Value |
|---|---|
| Clock | clk on CLK, 1000 ns (1 MHz) |
| Uncertainty | 0.2 ns setup, 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Driving cell | sky130_fd_sc_hd__buf_2 on every input |
| Output load | 50 fF on PD, SHORT and READY |
| Input delay (WAKE, SHORT_REQ) | 200 ns max, 0 ns min |
| Output delay | 200 ns max, 0 ns min |
| RST_N | false path |

The inputs come from the pad ring or from the analog macro's level shifters, and the outputs drive level-shifter inputs across the macro edge, so a small buffer and 50 fF stand in for them. The minimum delays are zero, so an input may change right at the clock edge and hold is checked with no credit from the outside.

WAKE and SHORT_REQ are synchronised inside, but they are still timed against clk with a fifth of the period each way. This keeps a bound on every input path.

RST_N is a false path. Every flop except the first stages of the two synchronisers reloads its reset value on the first edge after release (the state machine sits in SLEEP with the synchronised WAKE low), and those two stages resolve like any synchroniser. A release close to a CLK edge therefore cannot upset the state, so recovery and removal on RST_N are not timed.

The derate is set in the SDC itself. The flow writes it into every stage's SDC, and it is present in 6_final.sdc, which the finish stage times.

The port delays count from the clock at the CLK port, so the tree's insertion delay (about 0.2 ns at the fast corner) is charged against them. At 1 MHz this is small against the 800 ns left, so we kept the stock CTS repair and did not reference the ports to the mean clock arrival at the registers.

## Figures

From `signoff sim signoff/stim.toml sequencer_flow` (one run, no corners), on the routed layout with parasitics extracted by OpenRCX, timed at the slow and fast Liberty corners with the 5% derate:

| Row | Figure | Limit | Result |
|---|---|---|---|
| sequencer_setup_slack | sequencer_flow.setup_slack_ns | min 0 | 797.15 ns |
| sequencer_hold_slack | sequencer_flow.hold_slack_ns | min 0 | 0.158 ns |
| sequencer_route | sequencer_flow.route_violations | max 0 | 0 |

The slack figures are the flow's finish__timing__setup__ws and finish__timing__hold__ws from logs/sky130hd/stim_seq/base/6_report.json, which are the worst over both corners. The violation count is detailedroute__route__drc_errors from 5_2_route.json, the count left after the router's last iteration (10, 2, 5 and then 0 over four iterations).

We split the slack by corner in a separate OpenSTA session on the same 6_final.odb, 6_final.sdc and 6_final.spef:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss_100C_1v60) | 797.15 ns | 0.63 ns |
| fast (ff_n40C_1v95) | 798.87 ns | 0.16 ns |

The worst hold path is reg to reg, from request_sync[0] to request_sync[1] at the fast corner. The same run gives 16 flops and 94 standard cells (30 taps, 4 clock buffers and 9 repair buffers among them) in a 2432 um2 core at 33% utilisation. There are no slew, capacitance or antenna violations. The run takes about 70 s.

The platform's KLayout DRC deck (sky130hd.lydrc) was run once, outside the flow script, on the GDS of a later `make flow` run (same three figures), through the flow's own `drc` target, and found 0 violations (6_drc_count.rpt). It is not part of the bench, whose violation count is the detailed router's own check.

What was not run:

- an LVS of 6_final.gds (the flow's `make lvs` fails as installed)
- signoff's block checks (equivalence, gate simulation, sign-off timing on its own extraction), because the logic has no configuration of kind block
- the whole .ci/run (the flow script alone was run with an empty HOME and a bare environment, with the same figures)

## Problems met

- The stock finish report (6_finish.rpt) gives only the worst setup slack in its report_worst_slack section, with no hold figure. The script reads the metrics JSON that the same report step writes, which has both.
- This OpenROAD's OpenSTA selects corners with `-scenes` on report_checks, and report_worst_slack takes no corner at all. We used `report_checks -scenes slow -path_delay min_max -format slack_only` (and the same for fast) for the split above.
