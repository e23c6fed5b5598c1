#!/usr/bin/env python3
"""Wake-up and sleep of the trimmed channel under stim_seq.

Half of full scale (+1 mA, its input found on the channel at the trim code)
is applied before WAKE, so the hold must mute it. The channel is released with
that drive, driven to -1 mA to return the blocking capacitor's charge, returned
to zero, shorted, put to sleep, woken again and released at zero drive. Prints
settle_us and glitch_ua.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import biphasic  # noqa: E402
import full_scale  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

SETTLED = 30e-6   # the first release is judged against the current here
RELEASE = 10e-6   # window after the zero-drive release, which opens at 70.5 us
STOP = 81e-6


def edges(times, dvdd):
    """PWL text of a logic source that starts low and toggles at each time."""
    level, points = 0.0, ["0 0"]
    for time in times:
        points.append(f"{time:.9g} {level}")
        level = dvdd - level
        points.append(f"{time + 5e-9:.9g} {level}")
    return "PWL(" + " ".join(points) + ")"


def transient(env, code, sign, positive, negative):
    dvdd = float(env["DVDD"])
    pins = ["t0", "t1", "t2", "t3", "t4", "ts"]
    lines = ["wake: trimmed channel woken, released, put to sleep and woken again", trim.includes(env), trim.DUT,
             f".include {biphasic.harness(env)}",
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             f"Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)", "Rclk clk_src clk 100",
             f"Vrst rst_src 0 PWL(0 {dvdd} 50n {dvdd} 55n 0 0.2u 0 0.205u {dvdd})", "Rrst rst_src rst_n 100",
             f"Vwake wake_src 0 {edges([5.2e-6, 45e-6, 55.2e-6], dvdd)}", "Rwake wake_src wake 100",
             # SHORT_REQ is high from the start; it falls just after each READY
             f"Vreq req_src 0 {edges([0.1e-6, 17.6e-6, 41e-6, 67.6e-6], dvdd)}", "Rreq req_src short_req 100",
             "Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim",
             "* The opposite half phase returns the blocking capacitor's charge, so the",
             "* second wake starts from rest.",
             f"Vdrive drive 0 PWL(0 0 1u 0 1.2u {positive:.9g} 30u {positive:.9g} 30.2u {negative:.9g}"
             f" 39.5u {negative:.9g} 39.7u 0)",
             "Bvin vin_src 0 V = v(vmid) + v(drive)",
             "Rvin vin_src vin 1k"]
    for pin, level in zip(pins, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"V{pin} {pin}_src 0 {level}")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    lines.append("Xload outp outn electrode")
    # The clock's edges hold the step short around every event, so a longest
    # step of 250 ns costs nothing there: at tt it moved the settle time by 8 ns
    # and the glitch by under 0.1 nA against 50 ns, for 10% less time.
    lines += [".control", f"tran 20n {STOP:.9g} 0 250n"] + full_scale.guard("the transient did not run to its end") + [
              "let iel = i(v.xload.vmeter)", "wrdata wake.txt iel v(wake) v(xdut.xcore.shh) v(vdd)", ".endc", ".end", ""]
    trim.run(env, "wake", "\n".join(lines))
    t, i, wake, gate, vdd = measure.read_table(os.path.join(env["DIR"], "wake.txt"), 4)
    return measure.wake(t, i, wake, gate, dvdd / 2, float(vdd[0]) / 2, SETTLED, RELEASE)


def main():
    try:
        env = trim.environment()
        untrimmed, code, sign, left = trim.search(env)
        positive, negative = full_scale.inputs(env, code, sign, measure.FULL_SCALE_A / 2)
        settle, glitch = transient(env, code, sign, positive, negative)
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA")
    print(f"# inputs for +1 mA and -1 mA: {positive:.6g} V, {negative:.6g} V")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"glitch_ua = {glitch * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
