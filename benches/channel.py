#!/usr/bin/env python3
"""The whole channel under stim_seq: wake, a +-2 mA, 100 us biphasic pair, sleep.

The channel runs untrimmed, at trim code 0. The inputs for +2 mA and -2 mA are
found on the channel first, both phases are driven at the larger of the two,
and the pair keeps the timing of the biphasic bench.
After the pair SHORT_REQ rises and WAKE falls, and the record must show PD high
at its end. Prints amplitude_error_pct.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import biphasic  # noqa: E402
import full_scale  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

LAST_EDGE = biphasic.FIRST + 2 * biphasic.WIDTH + biphasic.GAP
SHORT_AGAIN = LAST_EDGE + 2.5e-6   # SHORT_REQ rises
SLEEP = LAST_EDGE + 5e-6           # WAKE falls
STOP = SLEEP + 5e-6                # PD rises about 4 us after WAKE falls


def transient(env, positive, negative):
    dvdd = float(env["DVDD"])
    lines = ["channel: wake, a +-2 mA pair and sleep under stim_seq", trim.includes(env), trim.DUT,
             f".include {biphasic.harness(env)}",
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             f"Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)", "Rclk clk_src clk 100",
             f"Vrst rst_src 0 PWL(0 {dvdd} 50n {dvdd} 55n 0 0.2u 0 0.205u {dvdd})", "Rrst rst_src rst_n 100",
             f"Vwake wake_src 0 PWL(0 0 2.2u 0 2.205u {dvdd} {SLEEP:.9g} {dvdd} {SLEEP + 5e-9:.9g} 0)",
             "Rwake wake_src wake 100",
             f"Vreq req_src 0 PWL(0 {dvdd} {biphasic.REQUEST:.9g} {dvdd} {biphasic.REQUEST + 5e-9:.9g} 0"
             f" {SHORT_AGAIN:.9g} 0 {SHORT_AGAIN + 5e-9:.9g} {dvdd})", "Rreq req_src short_req 100",
             "Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim",
             f"Vdrive drive 0 {biphasic.drive(positive, negative)}",
             "Bvin vin_src 0 V = v(vmid) + v(drive)", "Rvin vin_src vin 1k"]
    for pin in ("t0", "t1", "t2", "t3", "t4", "ts"):
        lines.append(f"R{pin} {pin} 0 100")
    lines.append("Xload outp outn electrode")
    lines += [".control", f"tran 20n {STOP:.9g} 0 50n"] + full_scale.guard("the transient did not run to its end") + [
              "let iel = i(v.xload.vmeter)", "wrdata channel.txt iel v(short) v(pd)", ".endc", ".end", ""]
    trim.run(env, "channel", "\n".join(lines))
    t, i, short, pd = measure.read_table(os.path.join(env["DIR"], "channel.txt"), 3)
    opened = measure.release(t, short, dvdd / 2, biphasic.FIRST)
    asleep = [x for x in measure.edges(t, pd, dvdd / 2, True) if x > LAST_EDGE]
    if not asleep or pd[-1] <= dvdd / 2:
        raise measure.MeasureError("PD is not high at the end of the record, so the channel did not go to sleep")
    result = measure.biphasic(t, i, biphasic.FIRST, biphasic.WIDTH, biphasic.GAP, settle=biphasic.SETTLE)
    return opened, asleep[-1], result


def main():
    try:
        env = trim.environment()
        positive, negative = full_scale.inputs(env, 0, 0, measure.FULL_SCALE_A)
        level = full_scale.amplitude(positive, negative)
        opened, asleep, (net, error, amplitudes) = transient(env, level, -level)
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print(f"# inputs for +2 mA and -2 mA: {positive:.6g} V, {negative:.6g} V; pair driven at +-{level:.6g} V")
    print(f"# short opens at {opened * 1e6:.4f} us, PD rises at {asleep * 1e6:.4f} us")
    print(f"# phase currents {amplitudes[0] * 1e3:.4f} mA, {amplitudes[1] * 1e3:.4f} mA")
    print(f"amplitude_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
