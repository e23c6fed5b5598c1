* stim_seq wake-up sequencer in ngspice, Icarus Verilog through XSPICE d_cosim

* ngspice expands PDK_ROOT from the environment and stops if it is not set.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt stim_seq_cosim DVDD VSS CLK RST_N WAKE SHORT_REQ PD SHORT READY

* INPUT BRIDGES
* One threshold at DVDD/2 and no undefined band. A band would hand X to the
* Verilog CLK, and 0->x->1 counts as two rising edges.
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(WAKE VSS) %vd(SHORT_REQ VSS)]
+ [clk_d rst_n_d wake_d short_req_d] seq_adc

* SEQUENCER
* Port order follows the module: inputs CLK RST_N WAKE SHORT_REQ, outputs PD SHORT READY.
* The compiled sequencer lies in the run folder: ngspice folds the path to lower case.
.model seq_logic d_cosim simulation="ivlng" sim_args=["stim_seq.vvp"]
alogic [clk_d rst_n_d wake_d short_req_d] [pd_d short_d ready_d] seq_logic

* START-UP HOLD
* d_cosim drives every output low at the operating point and keeps it there
* until its first input event, which would leave the channel awake and open.
* The reset values are forced until the first rising CLK, when the Verilog
* outputs are still the reset values and the bridge has caught up.
* The bench must pulse RST_N low after the operating point. d_cosim hands the
* Verilog no edge at time zero, so a reset held low from the start and released
* before the first rising CLK resets no flop, and the outputs stay unknown
* until a clocked state sets them.
.model seq_one d_pullup
.model seq_flag d_dff ic=0 clk_delay=2n
.model seq_or d_or rise_delay=10p fall_delay=10p
.model seq_and d_and rise_delay=10p fall_delay=10p
aone one_d seq_one
aflag one_d clk_d null null started_d waiting_d seq_flag
apd_hold [pd_d waiting_d] pd_q seq_or
ashort_hold [short_d waiting_d] short_q seq_or
aready_hold [ready_d started_d] ready_q seq_and

* OUTPUT BRIDGES
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=1n t_fall=1n
aout [pd_q short_q ready_q] [pd_in short_in ready_in] seq_dac

* OUTPUT BUFFERS
xpd pd_in VSS VSS DVDD DVDD PD sky130_fd_sc_hd__buf_2
xshort short_in VSS VSS DVDD DVDD SHORT sky130_fd_sc_hd__buf_2
xready ready_in VSS VSS DVDD DVDD READY sky130_fd_sc_hd__buf_2

.ends stim_seq_cosim
