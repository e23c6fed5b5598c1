#!/usr/bin/env python3
"""Net charge of a trimmed 2 mA, 100 us biphasic pair, delivered under stim_seq.

The inputs for +2 mA and -2 mA are found on the channel at the trim code that
the search finds, and both phases are driven at the larger of the two, so the
channel's own asymmetry stays in the net charge. SHORT_REQ falls 10 ns after a rising clock edge, the phase
at which the synchroniser takes longest, and exactly 5 us before the first
edge, the least lead that the datasheet allows. The short then opens about
2 us before the first edge. Prints net_charge_pct.
"""
import os
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import full_scale  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

REQUEST = 15.51e-6   # SHORT_REQ starts to fall 10 ns after the clock edge at 15.5 us
LEAD = 5e-6          # from its mid-level crossing to the first edge
FIRST = REQUEST + 2.5e-9 + LEAD
WIDTH = 100e-6
GAP = 20e-6
SETTLE = 2e-6        # the net charge window reaches this far past the first and last edges


def harness(env):
    """The co-simulation harness, with the compiled sequencer copied beside the deck.

    ngspice folds the deck to lower case, the quoted d_cosim path included, so
    the sequencer is named by a lower-case path relative to the run folder,
    where ngspice runs.
    """
    image = os.path.join(trim.ROOT, "build/rtl/stim_seq.vvp")
    if not os.path.isfile(image):
        raise trim.BenchError(f"{image} is missing; run make")
    shutil.copyfile(image, os.path.join(env["DIR"], "stim_seq.vvp"))
    with open(os.path.join(trim.ROOT, "spice/stim_seq_cosim.spice")) as handle:
        text = handle.read()
    path = os.path.join(env["DIR"], "stim_seq_cosim.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def drive(positive, negative, first=FIRST):
    """PWL text of VIN - VMID for the pair, with 200 ns edges."""
    second = first + WIDTH + GAP
    points = ((0, 0), (first, 0), (first + 0.2e-6, positive), (first + WIDTH, positive),
              (first + WIDTH + 0.2e-6, 0), (second, 0), (second + 0.2e-6, negative),
              (second + WIDTH, negative), (second + WIDTH + 0.2e-6, 0))
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def pair(env, code, sign, positive, negative):
    dvdd = float(env["DVDD"])
    last_edge = FIRST + 2 * WIDTH + GAP
    stop = last_edge + SETTLE + 0.5e-6
    pins = ["t0", "t1", "t2", "t3", "t4", "ts"]
    lines = ["biphasic: trimmed 2 mA pair under stim_seq", trim.includes(env), trim.DUT, f".include {harness(env)}",
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             f"Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)", "Rclk clk_src clk 100",
             f"Vrst rst_src 0 PWL(0 {dvdd} 50n {dvdd} 55n 0 0.2u 0 0.205u {dvdd})", "Rrst rst_src rst_n 100",
             f"Vwake wake_src 0 PWL(0 0 2.2u 0 2.205u {dvdd})", "Rwake wake_src wake 100",
             f"Vreq req_src 0 PWL(0 {dvdd} {REQUEST:.9g} {dvdd} {REQUEST + 5e-9:.9g} 0)", "Rreq req_src short_req 100",
             "Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim",
             f"Vdrive drive 0 {drive(positive, negative)}",
             "Bvin vin_src 0 V = v(vmid) + v(drive)", "Rvin vin_src vin 1k"]
    for pin, level in zip(pins, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"V{pin} {pin}_src 0 {level}")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    lines.append("Xload outp outn electrode")
    lines += [".control", f"tran 20n {stop:.9g} 0 50n"] + full_scale.guard("the transient did not run to its end") + [
              "let iel = i(v.xload.vmeter)", "wrdata pair.txt iel v(short)", ".endc", ".end", ""]
    trim.run(env, "pair", "\n".join(lines))
    t, i, short = measure.read_table(os.path.join(env["DIR"], "pair.txt"), 2)
    opened = measure.release(t, short, dvdd / 2, FIRST)
    return opened, measure.biphasic(t, i, FIRST, WIDTH, GAP, settle=SETTLE)


def main():
    try:
        env = trim.environment()
        untrimmed, code, sign, left = trim.search(env)
        positive, negative = full_scale.inputs(env, code, sign, measure.FULL_SCALE_A)
        level = full_scale.amplitude(positive, negative)
        opened, (net, error, amplitudes) = pair(env, code, sign, level, -level)
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"biphasic: {error}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA")
    print(f"# inputs for +2 mA and -2 mA: {positive:.6g} V, {negative:.6g} V; pair driven at +-{level:.6g} V")
    print(f"# short opens at {opened * 1e6:.4f} us, {(FIRST - opened) * 1e6:.4f} us before the first edge")
    print(f"# phase currents {amplitudes[0] * 1e3:.4f} mA, {amplitudes[1] * 1e3:.4f} mA")
    print(f"net_charge_pct = {net:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
