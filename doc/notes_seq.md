# Wake-up sequencer (stim_seq)

## Design

stim_seq is a small state machine in the 1.8 V domain, clocked by CLK (1 MHz) with an asynchronous active-low reset. WAKE and SHORT_REQ each pass through a two-flop synchroniser, and PD, SHORT and READY are driven straight from flops.

| Port | Direction | Reset | Function |
|---|---|---|---|
| CLK | in | | 1 MHz clock |
| RST_N | in | | asynchronous reset, active low |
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

## SHORT_REQ latency

SHORT falls 2 to 3 clock cycles after SHORT_REQ falls, depending on where the fall lands within the clock period. The worst case is 3 cycles (3 us at 1 MHz) plus the clock-to-output delay. SHORT_REQ must therefore be lowered at least 5 us before the first edge of a pulse (3 cycles plus 2 us of release settling). The same latency applies when SHORT_REQ rises to close SHORT at the end of a phase.

## Results

| Check | Run | Result |
|---|---|---|
| Icarus testbench (`make seq-test`) | tests/seq/stim_seq_tb.sv | failures = 0, unknown_outputs = 0 |
| Open latency over clock phase (1, 250, 500, 750, 999 ns after an edge) | same | 2001.0 ns minimum, 2999.0 ns maximum |
| d_cosim transient, tt | harness with sky130_fd_sc_hd__buf_2 outputs, 50 fF loads | all 8 output edges on the expected clock edge, 2.9 to 3.4 ns after the CLK crossing |
| d_cosim transient, ss and ff | same | same edge sequence, 2.8 to 3.6 ns after the CLK crossing |
| Generic synthesis (yosys `synth`) | rtl/stim_seq.sv | 16 flops, `check -assert` clean |

In the tt transient the PD output swings 10 to 90 % in 0.19 ns falling and 0.41 ns rising into 50 fF.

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
