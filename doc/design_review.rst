Design review
=============

The plan was reviewed against the requirements before design work, and a second review of the plan added cases S1 to S3. A review of the first landed channel, by reading it and by short runs of single benches, added R13 to R20. Each case below names the test or run that covers it.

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
