# Wake-up sequencer (stim_seq)

## Design

stim_seq is a small state machine in the 1.8 V domain, clocked by CLK (1 MHz) with an asynchronous active-low reset. WAKE and SHORT_REQ each pass through a two-flop synchroniser, and PD, SHORT and READY are driven straight from flops.

| Port | Direction | Reset | Function |
|---|---|---|---|
| CLK | in | | 1 MHz clock |
| RST_N | in | | asynchronous reset, active low, held over at least one rising CLK edge |
| WAKE | in | | wakes the channel while high |
| SHORT_REQ | in | | from another clock domain, low opens the electrode short |
| PD | out | 1 | powers down the output pair |
| SHORT | out | 1 | closes the electrode short |
| READY | out | 0 | channel may be driven |

The sequence seen at the outputs is:

- PD falls on the third rising CLK edge after WAKE rises (two synchroniser edges and the register).
- SHORT stays closed for HOLD_CYCLES = 10 cycles after PD falls, then READY rises.
- After READY, SHORT opens only on a falling edge of the synchronised SHORT_REQ. A request that is already low at READY must rise and fall again before SHORT opens. SHORT closes again when SHORT_REQ rises.
- When the synchronised WAKE falls, SHORT rises and READY falls on the same edge, and PD rises one edge later. A WAKE that drops during the hold goes straight to the PD edge, since SHORT is still closed.

The state flops reload their reset values while the channel is asleep and the synchronised WAKE is low, so a release of RST_N close to a CLK edge cannot upset them. We therefore use no reset synchroniser.

A reset held low from time zero gives the always_ff blocks no negedge in Icarus (or in d_cosim, which starts every input at 0). Because each block tests RST_N by level on every rising CLK edge, the flops still take their reset values at the first clock edge inside the reset. The clock runs from power-up, so a reset of at least one cycle comes out with known outputs, and we left the RTL unchanged. Only a reset with no rising CLK edge at all would leave the outputs unknown in simulation (silicon flops reset by level), and no bench applies one.

## SHORT_REQ latency

SHORT falls 2 to 3 clock cycles after SHORT_REQ falls, depending on where the fall lands within the clock period. The worst case is 3 cycles (3 us at 1 MHz) plus the clock-to-output delay. SHORT_REQ must therefore be lowered at least 5 us before the first edge of a pulse (3 cycles plus 2 us of release settling). The same latency applies when SHORT_REQ rises to close SHORT at the end of a phase.

The least lead is the worst latency plus the channel's release settling. sequencer_bench measures both: 2.999 us of latency for a fall 1 ns after an edge, and 2.000 us of settling with the model's SETTLE at 2 us, the release figure of the wake-up budget, which gives a least lead of 4.999 us. The 5 us lead therefore holds at the worst clock phase, but with no margin beyond that budget. The margin lies in the transistors, which released to 1 % in 0.341 us in the model bench at tt (extracted core, the other leaves as schematics).

## Verification

sequencer_bench (benches/sequencer_tb.sv, run by benches/sequencer.py) is the self-checking Icarus bench of stim_seq with the channel model (rtl/stim_channel_model.sv) on its PD and SHORT outputs. The clock is 1 MHz with rising edges at 0.5 us + k us, and every input is moved at a stated delay after a rising edge so that the clock phase is varied. RST_N is held low from its declaration. The model runs at its default transfer (2.5 mA/V at 27 C), with no offset, trim code 0 and SETTLE = 2 us. VIN = VMID + 0.8 V gives 2 mA. Each check that fails adds one to failures, and unknown_outputs counts every X or Z on PD, SHORT or READY from the first release of RST_N on, and at the end of the first reset. A run that passes its simulated time limit (3 ms) stops with an error, and the command then exits non-zero, as it does on a compile error or a missing figure. `make seq-test` runs the same bench into build/rtl and fails on any failure or unknown output.

| Case | Stimulus | Checked |
|---|---|---|
| Reset from time zero | RST_N low from its declaration for 3.3 cycles, then released | known outputs at the end of the reset, asleep (PD 1, SHORT 1, READY 0) |
| Wake and hold | VIN at +2 mA before WAKE, SHORT_REQ high, WAKE 137 ns after an edge | PD falls on the third edge after WAKE, SHORT closed at every edge of the hold, READY exactly 10 edges after PD with SHORT still closed, no model current from WAKE to READY |
| Open and close over clock phase | SHORT_REQ falls and rises 1, 250, 500, 750 and 999 ns after an edge | SHORT opens 2 to 3 cycles after a fall, closes within 3 cycles of a rise, READY high and PD low while open |
| Sleep with SHORT open | WAKE falls 300 ns after an edge | SHORT rises and READY falls on one edge, PD one edge later, no current afterwards |
| Request low at READY | SHORT_REQ low before WAKE, VIN at +2 mA | SHORT closed and no current for 20 cycles after READY, still closed when the request rises, opens on its next fall |
| WAKE dropped in the hold | WAKE falls 0, 4 and 7 cycles after PD clears, the last seen on the edge that would raise READY | SHORT closed and READY low until PD rises, neither ever moves, asleep with no current |
| Lead before a pair | SHORT_REQ falls 1 ns after an edge with VIN already at the first phase (the model releases under full drive), first edge 5 us later, 100 us phases with a 20 us gap, once with each sign first | current within 1 % of the model's target over the whole first phase, SHORT open from the first edge to the last, closed after the pair, PD one edge after SHORT at sleep |
| Reset while active | RST_N pulsed low for 2 cycles with SHORT open | reset values at once, asleep after release |

The lead case applies the drive before release because the model filters every change of its target with the release settling, so a VIN step lags by SETTLE even when the channel is long released. A step at the first edge could never be within 1 % at that edge, whatever the lead.

### Results

| Check | Run | Result |
|---|---|---|
| sequencer_bench (`signoff sim signoff/stim.toml sequencer_bench`) | RTL and model, no corners | failures = 0, unknown_outputs = 0 |
| Open latency over clock phase | same | 2.001 us minimum, 2.999 us maximum (latency_max_us) |
| Release settling of the model, SETTLE = 2 us | same | 2.000 us (settle_us) |
| Least lead | same | 4.999 us (least_lead_us) |
| Planted fault fault_logic_sleep_order | same, patch applied in a scratch worktree | failures = 2 (both sleeps with SHORT open find PD on the SHORT edge), unknown_outputs = 0 |
| d_cosim transient, tt | harness with sky130_fd_sc_hd__buf_2 outputs, 50 fF loads | all 8 output edges on the expected clock edge, 2.9 to 3.4 ns after the CLK crossing |
| d_cosim transient, ss and ff | same | same edge sequence, 2.8 to 3.6 ns after the CLK crossing |
| Generic synthesis (yosys `synth`) | rtl/stim_seq.sv | 16 flops, `check -assert` clean |

In the tt transient the PD output swings 10 to 90 % in 0.19 ns falling and 0.41 ns rising into 50 fF.

We also ran the bench on six slips of the RTL, each a patched copy outside the project (a hold one cycle short, PD on the SHORT edge at sleep, SHORT opening on a low request level, a hold that ignores WAKE, a third synchroniser flop, READY left out of the reset). Each gave failures between 2 and 15, and the last also unknown_outputs = 1.

## Co-simulation harness

spice/stim_seq_cosim.spice runs the compiled image `$ROOT/build/rtl/stim_seq.vvp` (built by `make seq-image`) inside ngspice through d_cosim and ivlng. The inputs are converted by adc_bridge at DVDD/2 with no undefined band. The outputs go through dac_bridge (0 to DVDD, 1 ns rise and fall) into sky130_fd_sc_hd__buf_2 cells powered from DVDD. The kit netlist is included through `$PDK_ROOT`, which ngspice 45 expands from the environment. ngspice stops with a fatal error if PDK_ROOT is not set. The bridges take their levels from the `dvdd` parameter of the corner header.

Note the following limits:

- Only one stim_seq_cosim instance can be placed in a deck. A second instance makes libvvp report "This VVP simulation has already run and can not be reused" and ngspice then crashes.
- Only one analysis can be run in each ngspice process. An `op` followed by `tran` in the same control block reloads the image with no ports ("mismatched XSPICE/co-simulator input counts: 4/0") and the outputs never change. The operating point that `tran` computes itself is fine.
- The standard cell netlist carries no junction areas, because it is used as the kit ships it.

## Problems met

- At the operating point, and until the first input event, d_cosim drives every output low. The channel saw PD = 0 and SHORT = 0 at DC and for the first half clock period. We fixed this in the harness with a start-up hold: a d_dff that is set by the first rising CLK forces PD and SHORT high and READY low until then. Before that edge the Verilog outputs are always the reset values, so the hold hides nothing.
- Icarus 13 returns true from `$isunknown` for any concatenation of nets, even when every bit is known. The testbench compares the reduction XOR of the outputs with x instead.
- The testbench first read the edge counter in the same time step in which the output changed, and the result depended on process order. A 1 ns wait after each output event fixed it.
- The first testbench drove RST_N low through its declaration, which produces no negedge at time zero, so the outputs stayed x. RST_N is now assigned low at the start of the initial block. ivlng also sets every input to 0 at start-up, so the reset is applied the same way in co-simulation.
- Run with the model at its default SETTLE of 3 us, the lead case fails twice (the current 4.6 % short of its target at the first edge) and the least lead is 5.999 us. The default is longer than the 2 us release budget on which the 5 us lead rests. sequencer_bench therefore sets SETTLE to that budget, and the model bench replaces the default with the settling it measures at each corner.
- With SETTLE = 2 us the model is exactly 1 % out at the first edge of a phase for a fall 1 ns after a clock edge, so the first check depended on rounding. The 1 % limit now allows a relative 1e-9 for rounding.
