#!/usr/bin/env python3
"""Net charge of a trimmed 2 mA, 100 us biphasic pair, delivered under stim_seq.

SHORT_REQ falls at the least lead that the datasheet allows (5 us before the
first edge) and 10 ns after a clock edge, the phase at which the synchroniser
takes longest, so the first phase loses whatever the sequencer still holds.
Prints net_charge_pct.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim  # noqa: E402

FIRST = 20.5e-6
WIDTH = 100e-6
GAP = 20e-6
LEAD = 5e-6


def harness(env):
    """The co-simulation harness with the compiled sequencer's path filled in."""
    image = os.path.join(trim.ROOT, "build/rtl/stim_seq.vvp")
    if not os.path.isfile(image):
        raise trim.BenchError(f"{image} is missing; run make")
    with open(os.path.join(trim.ROOT, "spice/stim_seq_cosim.spice")) as handle:
        text = handle.read().replace("$ROOT", trim.ROOT)
    path = os.path.join(env["DIR"], "stim_seq_cosim.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def pair(env, code, sign):
    dvdd = float(env["DVDD"])
    request = FIRST - LEAD
    end_second = FIRST + 2 * WIDTH + GAP
    pins = ["t0", "t1", "t2", "t3", "t4", "ts"]
    lines = ["biphasic: trimmed 2 mA pair under stim_seq", trim.includes(env), trim.DUT, f".include {harness(env)}",
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             f"Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)", "Rclk clk_src clk 100",
             f"Vrst rst_src 0 PWL(0 {dvdd} 50n {dvdd} 55n 0 0.2u 0 0.205u {dvdd})", "Rrst rst_src rst_n 100",
             f"Vwake wake_src 0 PWL(0 0 2.2u 0 2.205u {dvdd})", "Rwake wake_src wake 100",
             f"Vreq req_src 0 PWL(0 {dvdd} {request:.9g} {dvdd} {request + 5e-9:.9g} 0"
             f" {end_second + 5e-6:.9g} 0 {end_second + 5.005e-6:.9g} {dvdd})", "Rreq req_src short_req 100",
             "Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim",
             "Vshape shape 0 PWL(0 0 " + " ".join(
                 f"{t:.9g} {v}" for t, v in (
                     (FIRST, 0), (FIRST + 0.2e-6, 1), (FIRST + WIDTH, 1), (FIRST + WIDTH + 0.2e-6, 0),
                     (FIRST + WIDTH + GAP, 0), (FIRST + WIDTH + GAP + 0.2e-6, -1),
                     (end_second, -1), (end_second + 0.2e-6, 0))) + ")",
             "Bvin vin_src 0 V = v(vmid) + v(shape) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)",
             "Rvin vin_src vin 1k"]
    for pin, level in zip(pins, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"V{pin} {pin}_src 0 {level}")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    lines.append("Xload outp outn electrode")
    lines += [".control", f"tran 20n {end_second + 4e-6:.9g} 0 50n", "let iel = i(v.xload.vmeter)",
              "wrdata pair.txt iel", ".endc", ".end", ""]
    trim.run(env, "pair", "\n".join(lines))
    t, i = measure.read_table(os.path.join(env["DIR"], "pair.txt"), 1)
    return measure.biphasic(t, i, FIRST, WIDTH, GAP, settle=2e-6)


def main():
    try:
        env = trim.environment()
        untrimmed, code, sign, left = trim.search(env)
        net, error, amplitudes = pair(env, code, sign)
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"biphasic: {error}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA")
    print(f"# phase currents {amplitudes[0] * 1e3:.4f} mA, {amplitudes[1] * 1e3:.4f} mA")
    print(f"net_charge_pct = {net:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
