Design review
=============

The plan was reviewed against the requirements before design work, and a second review of the plan added cases S1 to S3. A review of the first landed channel, by reading it and by short runs of single benches, added R13 to R20, and a review of the signed-off channel added R21 to R41 in the same way, and a review of the landing that measured every row as stated added R42 to R46 and, on the plan's fourth revision, U1 to U5. Each case below names the test or run that covers it, or says that it is still open. A row that a case put in front of the design and that the design misses is listed in signoff/pending with its figure.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - VP on the OUTP half gives −2 mA for +1 V of input.
     - Serious
     - VP drives the half on OUTN, VN the half on OUTP.
     - linearity prints the signed transfer; tests/test_channel.py checks it is positive.
   * - R2
     - Fixed level shifts make quiescent current and transfer follow VDD.
     - Serious
     - A replica loop holds the nMOS gates where a 1/40 copy carries IBIAS-derived 20 µA; a second replica loop and the CM loop set the pMOS gates. Bias mirrors are L = 8 µm against λ.
     - quiescent at tt, channel at every corner, replica loops in cmfb_loop.
   * - R3
     - Transfer and headroom worked at 27 C only.
     - Serious
     - Output pair at L = 2 µm, Vov0 near 0.35 V, headroom checked at sf.
     - linearity, biphasic and channel at sf and ff.
   * - R4
     - A1's input floor near 1.2 V at ss.
     - Serious
     - A1's nMOS pair has its body on its common source.
     - drive_loop and linearity at ss and sf, net_charge.
   * - R5
     - IBIAS keeps flowing in power-down.
     - Serious
     - Series switch opens the pin, a pull-up takes it to VDD; benches meter the IBIAS source.
     - powerdown at ff.
   * - R6
     - The hold leaks the drive into the shorted electrode.
     - Serious
     - SHORT ties the two halves' gates together, so the drive is muted.
     - wake applies 1 mA of drive before WAKE.
   * - R7
     - An input at a rail drives twice full scale.
     - Serious
     - A 1/120 copy of each output device is mirrored onto a 24.2 µA reference; past it the clamp pulls that gate back, so the strong device stops near 2.9 mA. See R17.
     - Own row overload at every corner.
   * - R8
     - Loop benches miss the end-of-phase operating point.
     - Serious
     - DC and AC benches replace the 1 µF with a source of 0.2 V at full scale. S2 corrects its sign.
     - cmfb_loop and drive_loop at three drives.
   * - R9
     - The even-order term was budgeted twice differently.
     - Minor
     - One budget, q ≤ 2 µA.
     - linearity, biphasic.
   * - R10
     - Shorting in the gap between phases costs 3.8 nC.
     - Minor
     - SHORT_REQ stays low for the whole pair.
     - biphasic, channel and sequencer_bench.
   * - R11
     - A request already low at READY cuts the first phase.
     - Minor
     - SHORT opens only on a falling SHORT_REQ after READY.
     - sequencer_bench (Icarus, with the model), wake.
   * - R12
     - L = 1 µm misses the stretch row.
     - Minor
     - L = 2 µm. The compression turned out to be mobility loss in the output devices, so the pairs now run 1.2 mA at 1.5 times the width, with a 5.5:1 attenuator (three recorded attempts).
     - linearity and core (stretch row), cmfb_loop.
   * - S1
     - SHORT opens up to 3 cycles after SHORT_REQ falls, so a pulse that starts with it loses up to 6 nC.
     - Serious
     - SHORT_REQ must fall at least 5 µs before the first edge. The biphasic bench runs the pair through stim_seq at that lead and at the slowest clock phase.
     - biphasic (net_charge at every corner).
   * - S2
     - The source in place of the 1 µF aided the drive and hid 0.2 V of headroom.
     - Serious
     - The source opposes the current, in proportion to it in the DC sweep.
     - The lead-swing row that first covered it could not fail (R14); the own row headroom replaces it.
   * - S3
     - ±1 V gave only 1.76 mA at 85 C and benches overdrove VIN.
     - Serious
     - Attenuator ratio 3.67:1; benches never pass ±1 V.
     - Own row one_volt_current (2.15 mA at sf).
   * - R13
     - The leaf schematics were grids of symbols written by a program from device lists, with no wires.
     - Serious
     - Every leaf is drawn in xschem by signal flow, with buses for unit strings and for the trim DAC's unit sinks. The device lists and their converter went after one netgen comparison per cell.
     - The comparisons recorded in the design notes.
   * - R14
     - The lead-swing row printed 1.1 V whatever the circuit did, and the nMOS cascode kept 0.11 V of Vds at full scale (sf).
     - Serious
     - VCN and VCP re-centred so the pair and its cascode share the margin.
     - Own row headroom, least Vds − Vdsat at ±2 mA with the opposing source, every corner.
   * - R15
     - At ±1.15 V of input the op-amps erred by 25 mV (sf), because the class-A sink could not take the strings' current.
     - Serious
     - Input range ±1 V; output sink raised to 160 µA.
     - Own row drive_error (within 2 mV over ±1 V, every corner).
   * - R16
     - The wake glitch row passed by accident: untrimmed, read against the logic pin, and with no zero-drive release.
     - Serious
     - wake is a command bench that trims first, keys the window to the switch gate, and releases a second time at zero drive. The channel is the first instance of every trimmed deck, so a mismatch sample draws the same values in the trim search and in the transient.
     - wake_glitch, and own row wake_glitch_mismatch with 10 samples at every corner.
   * - R17
     - VIN at a rail drove 3.65 mA (tt) and 4.29 mA (fs).
     - Serious
     - The drive clamp of R7.
     - Own row overload at every corner.
   * - R18
     - The transfer spans about 30 % over the corners, and no row shows it.
     - Minor
     - No gain accuracy is specified. The model bench measures the transfer at each corner and gives it to the model at that corner, and the datasheet lists it.
     - linearity and model (transfer_ma_per_v at every corner), model_agreement.
   * - R19
     - The output common mode sat 61 to 84 mV under VMID at zero drive.
     - Minor
     - The cause was a 3.5 % difference between the nMOS and pMOS replica references that followed VDD. The nMOS reference is cascoded and sized against it, and the replicas are cascoded like the outputs.
     - Own row cm_error (20 mV) in linearity, and the crossings. The CMFB degeneration was halved after the crossings first missed it.
   * - R20
     - The op-amp loop margin was 45.5° at ff.
     - Minor
     - The larger output sink keeps the output pFET conducting, so the compensation zero stays in the left half plane.
     - drive_loop at every corner.
   * - R21
     - Every bench stated at 2 mA scaled VIN by the transfer's temperature law, which gives 1.91 mA at ss, so linearity stopped short of ±2 mA there (0.93% over a true ±2 mA sweep against 0.41% printed).
     - Serious
     - Each bench finds the input for ±2 mA (±1 mA for half scale) on the channel at its own corner and sample, by operating points in the same run. Linearity ramps VIN slowly, checks the ramp against operating points at ±1 V, and crops the record to exactly ±2 mA on a grid of 5 mV. A pair drives both phases at the larger of the two inputs, so the channel's asymmetry stays in the figure.
     - linearity, core, operating_point, channel, biphasic, pair, wake, model, cmfb_loop and drive_loop at every corner; tests/test_measure.py (crop, grid, ramp check).
   * - R22
     - The incremental transfer at ss falls from 2.51 to 1.56 mA/V between 1.91 and 2.06 mA, the clamp's knee inside the range.
     - Serious
     - The clamp was redrawn (R42), and its knee sits near 2.5 mA of net current.
     - Own row transfer_knee (dI/dVIN at ±2.2 mA at least 0.9 of the best-fit slope, every corner).
   * - R23
     - model_agreement compared the transistors with their own fit at trim code 0, and a flipped trim sign left it unchanged.
     - Serious
     - The model bench compares at half scale of both signs at the search's code and at code 16 of each sign, and on the current after release; error_pct is the larger of the two errors.
     - model_agreement; model_agreement_typical with the planted fault that flips the model's trim sign; tests/test_model.py. model_agreement is pending at ss.
   * - R24
     - The biphasic bench's request crossed mid-level on the clock edge, the fastest phase, not the slowest that it claimed.
     - Minor
     - SHORT_REQ falls 10 ns after the edge and exactly 5 µs before the first edge of the pair; the bench prints when the short opens.
     - biphasic (net_charge at every corner).
   * - R25
     - Taking the larger one-volt current, doubling it, reading the wrong column, losing the net-charge window's widening or swapping the trim search's sign all passed the tests.
     - Minor
     - Tests with known answers, unequal values in both orders and garbled input for each.
     - tests/test_measure.py, tests/test_trim.py, tests/test_leaves.py, tests/test_bench_decks.py, tests/test_crossing.py.
   * - R26
     - A deck could print a figure from the vectors of an earlier analysis after its own had failed.
     - Minor
     - Every deck checks that its analysis ran before it prints or writes anything, and stops with an error otherwise.
     - tests/test_measure.py and tests/test_trim.py run decks whose analysis fails and find no figure.
   * - R27
     - The power-down bench ran at trim code 0 and VIN at VMID, not at its worst case.
     - Minor
     - It runs with every trim bit high and VIN at VMID + 1 V as well, and gives the larger current.
     - powerdown_current at ff.
   * - R28
     - The switch and DAC figures in the notes came from decks that were never kept.
     - Minor
     - Each leaf has its own short bench, fed by its neighbours' levels through source resistance.
     - Own rows short_on_resistance, trim_dac_dnl (10 samples), opamp_follower_margin and bias_copies at every corner; bias_copies is pending.
   * - R29
     - drive_error held at nominal devices only (2.07 to 6.71 mV with mismatch).
     - Serious
     - The op-amps' pairs and mirrors were sized for offset (R46). The drive is simulated alone with the transconductor's strings as its load, which costs seconds.
     - drive_error at every corner, own row drive_error_mismatch (10 samples): 1.14 mV at worst (ff sample 3, CI run of aaf8712).
   * - R30
     - The crossings predated the drawn core, and the common-mode case that failed at ss_rlow and ff_rhigh was kept nowhere.
     - Minor
     - Every bench was run again at the crossings on this design (doc/crossings.md). The crossing bench runs at ss and ff with the passives taken to the other extreme.
     - make crossings; own row cm_error_crossings in CI.
   * - R31
     - At ss the nMOS replica loop's controlled sink keeps 0.29 µA, and with IBIAS 5% high the loop rails.
     - Serious
     - The fixed parts of the replica loops were halved and the controlled devices resized so their gates sit near their amplifiers' load diodes. Each controlled part keeps at least half of its loop's current at every corner with IBIAS ±5%. The bench's IBIAS source is cascoded, so 10 µA is 10 µA, and ibias_scale sets it 5% low and high.
     - Own rows cm_error_bias, headroom_bias, cmfb_stability_bias, cmfb_phase_margin_bias and drive_stability_bias at ss and ff; those that miss are pending.
   * - R32
     - Over mismatch the output common mode sits 40 to 272 mV from VMID and the headroom falls under 0.1 V.
     - Serious
     - A slow integrating path in stim_cmfb (pair MS1/MS2 at W = 2, L = 20 on a 0.8 µA tail, 7 pF on its output INT) trims CMC through MKS against a fixed 3 µA source, beside the fast degenerated pair. The CM loop's DC gain rose from 52 to 105 dB while its crossover stayed near 0.9 MHz, so the DC error is the slow pair's offset. The source pair MSPR/MSPM is W = 240, L = 8, and XMB4 and XMB6 share the stacks again for the held common mode.
     - Own rows cm_error_mismatch and headroom_mismatch (10 samples at every corner, from operating points): 7.05 mV at worst (fs sample 10) and 0.153 V at least (sf sample 3), CI run of aaf8712, extracted core.
   * - R33
     - The clamp limits the output device, not the electrode, and a step of VIN to a rail peaks at 4.17 mA at fs.
     - Serious
     - The clamp senses each half's net current (R42, U1). The step is still open (U3).
     - Own rows overload_mismatch (10 samples) and overload_step (peak on a step to either rail, real electrode); overload_step is pending.
   * - R34
     - With DVDD absent the level shifters hold either state, so the channel can sit awake and open with any trim code.
     - Serious
     - The PD and SHORT latches each have a weak pull-up (pMOS W = 0.42, L = 20, gate on VSS) on the node that only leakage holds, which DVDD's drive overrides within 5.3 ns at 1.62 V, so without DVDD the channel falls to power-down with the short closed. The trim latches are cleared by PDH instead of a pull of their own, because the weakest pull that the models allow (L = 20) carries 2.8 to 5.9 µA and six of them would cost the power-down row (doc/notes_switches.md). This departs from the plan's weak pull on every latch.
     - Own row dvdd_absent, from all eight starts of the PD, SHORT and trim latches at every corner: 0.078 µA at worst (CI run of aaf8712).
   * - R35
     - At ±1 V of input the pMOS cascode leaves saturation at ss, while the datasheet gives ±1 V as the linear range.
     - Serious
     - The VCP diode (XMB4, now 1.2 µm) shares the pMOS stack between the output device and its cascode, and XMB7C holds the nMOS reference's drain where the CM error needs it. The datasheet gives the input for ±2 mA at each corner.
     - Own row headroom_range at every corner: 0.113 V at worst (sf, CI run of aaf8712, extracted core). Own row headroom_range_bias at ss and sf with IBIAS 5% low and high: 0.052 V at ss with IBIAS 5% high, where ±1 V drives 2.57 mA; pending after three recorded attempts, the one that meets it costs the locked stretch row at ff.
   * - R36
     - Net charge over mismatch reaches 0.58% at sf, with an 11 µA phase asymmetry.
     - Minor
     - The phases sat on the clamp's knee at ss, which R42 removed. The mismatch row runs on a pair with PD and SHORT from sources, which costs a third of the sequencer's bench.
     - Own row net_charge_mismatch (10 samples at every corner, 5 before this run) beside net_charge: 0.838% at worst (tt sample 4, CI run of aaf8712), under 1% but not far under it. The asymmetry of that sample was not traced; its inputs for ±2 mA differ by 5.6 mV, which points at the two halves' gain rather than the CM loop.
   * - R37
     - Nodes float in power-down, and several sizing notes beside devices disagree with simulation.
     - Minor
     - Thirteen nodes of stim_core (R7, REFN, RNC, REFP, RPC, TP, TN, ODN, ODP, XNP, XNN, S1, S2) and the trim DAC's unused drains each have a switch to a rail in power-down. The notes named in the case, and the others found wrong beside them, give simulated figures (the mute switches 170 to 480 Ω, MB2 1.25 µA per 5 µm, XCZ's zero near 1.8 MHz, the divider switches 440 to 690 Ω).
     - Own row powerdown_nodes (floating bench: 10 nA into every node of the channel in power-down, each way, in both trim states, at every corner): 0.097 MΩ at worst (sf, CI run of aaf8712). powerdown_current. The sizing notes were read against single runs, not by a check.
   * - R38
     - The pair-to-cascode nets carry 2.8 mA on 0.4 µm metal3.
     - Serious
     - Open.
     - Not covered yet.
   * - R39
     - The guard rings are local interconnect held to their rail by one contact.
     - Serious
     - Open.
     - Not covered yet.
   * - R40
     - Nothing checks the common centroid of the drawn pairs.
     - Minor
     - Open.
     - Not covered yet.
   * - R41
     - The layout script has become a router, and the layout is mostly wire.
     - Minor
     - Open.
     - Not covered yet.
   * - R42
     - The clamp's comparison trips early and softly. At ss its node rises from 0.28 V at 1.5 mA to 0.93 V at 2.0 mA, because the copy reaches the reference through a mirror at unequal drain voltages into a sink out of saturation.
     - Serious
     - Each half meets its net current directly on a high-impedance node against its own reference on a long device, with no mirror in between, and a long detector drives the clamp device. The node sits at 4.33 V and 4.27 V (nMOS clamp) at 2.0 and 2.3 mA at ss, and its detector conducts near 3.3 V (core bench at ss, schematic, single run).
     - nonlinearity, core_nonlinearity, model_agreement and transfer_knee at every corner; overload and overload_mismatch.
   * - R43
     - The IBIAS copies sit 3.4 to 4.2 V from their diode's voltage and read up to 5.8% (tt) and 8.5% (fs) off the pin.
     - Serious
     - Every copy is cascoded from a stacked diode, so its drain sits at its diode's voltage. Impact ionisation, not only channel-length modulation, made the error, so the cascodes are L = 8 µm.
     - Own row bias_copies (stim_bias alone, every corner).
   * - R44
     - A project path with capitals breaks every co-simulated bench, because ngspice folds the d_cosim path to lower case.
     - Serious
     - The benches copy the compiled sequencer into the run folder and name it there by a lower-case relative path, and a run in which Icarus cannot open its file stops.
     - tests/test_channel.py runs wake at tt from a copy of the project in a folder whose path has capitals, with an empty HOME; it failed before the change.
   * - R45
     - Every operating point falls back to gmin stepping, about 2 s each.
     - Minor
     - Open. Newton loses the drive, core and trim loops from a cold start once a pair is fully switched, as a lone op-amp follower does with level-1 models. A start table at tt converges at every corner but names the extracted core's nets, and under signoff's HSPICE compatibility mode every DC sweep point starts cold (doc/notes.md). With the core's fingers merged a point costs 0.6 to 0.8 s of analysis.
     - Not covered. linearity and core still ramp VIN and check the ramp against operating points at ±0.75 V, inside ±2.2 mA.
   * - R46
     - The drive's error over mismatch is set by the op-amps' offset, twice over on VN (8.4 mV against 2 mV).
     - Serious
     - The input pairs are W = 1100, L = 8 and the mirrors W = 300, L = 15 on an 80 µA tail, and the gain arms' units are W = 14, L = 428, since their ratio spread (0.98 mV per volt) would have missed the row alone. Before trim, the offset at the electrode reached 15.4 µA (fs, sample 3, CI run of aaf8712, extracted core) over ten mismatch samples, the same ten at each corner, which do not bound it.
     - Own row drive_error_mismatch: 1.14 mV at worst (ff sample 3, CI run of aaf8712). Thirty further samples at ff (scratch runs outside CI, doc/notes_opamp.md) put the nominal error plus 3σ at 1.97 mV, so the margin is thin.
   * - U1
     - A clamp that senses one device starts and ends at currents that differ by the weak device's current.
     - Serious
     - The clamp subtracts a same-ratio copy of the weak device from the strong device's copy.
     - transfer_knee and overload_mismatch.
   * - U2
     - The IBIAS copies' error was missing from the clamp threshold's spread.
     - Serious
     - The clamp's references are long copies of the IBIAS diode, and the copies from stim_bias follow the pin within 0.65% (bias, CI run of 945f6a7, schematic).
     - bias_copies, and overload at IBIAS 5% high.
   * - U3
     - A gate clamp cannot hold 3 mA on a step of VIN to a rail.
     - Serious
     - Open. Three gate-clamp attempts read 4.26 to 4.51 mA, and a replica limiter inside the op-amp loops (four attempts) read 3.51 mA at fs only while it oscillated at ss or bent the transfer at ff, and 4.38 mA once the transfer was straight, so it was left out (doc/attempts/, single runs at fs and ss, extracted core). A1 cannot be held by its feedback with its input at VDD.
     - Own row overload_step: 4.06 mA at fs, every corner over (CI run of aaf8712); pending.
   * - U4
     - Eighteen times the op-amp pair area would take A2's margin to about 30°.
     - Serious
     - A 5 pF capacitor across RF matches SUM, and the op-amps' Miller capacitor is 32 pF. The mirror was made long (L = 15) rather than wide and short, since it then needs a third of the area for its share of the offset. The loop benches broke each loop at the gate with an ideal source, which dropped the pair's 18 pF from SUM and read the margin high, so they now break it with a voltage and a current injection and judge every unity crossing.
     - drive_stability 59.7° and drive_stability_bias 55.1° at worst (ff), opamp_follower_margin 57.2° (ff), CI run of aaf8712.
   * - U5
     - The drive-error budget had no margin once the nominal error is counted.
     - Serious
     - The output pfet was halved, which cuts the systematic offset to 0.21 mV at tt, and the nominal error is 0.37 to 0.66 mV over the corners.
     - drive_error (nominal, 0.66 mV at ff) and drive_error_mismatch.
