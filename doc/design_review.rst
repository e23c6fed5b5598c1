Design review
=============

The plan was reviewed against the requirements before design work, and a second review of the plan added cases S1 to S3. Each case below names the test or run that covers it. Figures are from the schematic.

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
     - Not built yet. The overload deck stays in the tests as a listed miss.
     - tests/test_channel.py (known miss), signoff/pending.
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
     - biphasic and channel.
   * - R11
     - A request already low at READY cuts the first phase.
     - Minor
     - SHORT opens only on a falling SHORT_REQ after READY.
     - tests/seq (Icarus), wake.
   * - R12
     - L = 1 µm misses the stretch row.
     - Minor
     - L = 2 µm; the CMFB transconductance was halved for margin.
     - linearity (stretch, still missed at 1.30 %), cmfb_loop.
   * - S1
     - SHORT opens up to 3 cycles after SHORT_REQ falls, so a pulse that starts with it loses up to 6 nC.
     - Serious
     - SHORT_REQ must fall at least 5 µs before the first edge. The biphasic bench runs the pair through stim_seq at that lead and at the slowest clock phase.
     - biphasic (net_charge at every corner).
   * - S2
     - The source in place of the 1 µF aided the drive and hid 0.2 V of headroom.
     - Serious
     - The source opposes the current, in proportion to it in the DC sweep.
     - Own row lead_swing (leads at VMID ± 1.1 V at 2 mA).
   * - S3
     - ±1 V gave only 1.76 mA at 85 C and benches overdrove VIN.
     - Serious
     - Attenuator ratio 3.67:1; benches never pass ±1 V.
     - Own row one_volt_current (2.15 mA at sf).
