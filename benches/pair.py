#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import full_scale  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# The channel is awake from the start, and SHORT opens 2 us ahead of the first
# edge, as it does under stim_seq at its slowest clock phase. Without the
# sequencer's clock the solver takes long steps in the flat phases.
FIRST = 3e-6
WIDTH = 100e-6
GAP = 20e-6
LEAD = 2e-6
SETTLE = 2e-6
EDGE = 0.2e-6
PINS = ["t0", "t1", "t2", "t3", "t4", "ts"]


def with_bias(env):
    """The environment with the row's IBIAS scale placed after the header's default.

    $SIGNOFF_HEADER sets a row's parameters ahead of the [spice] include that
    holds their defaults, so the default would win without this.
    """
    scale = os.environ.get("SIGNOFF_IBIAS_SCALE")
    if scale is None:
        return env
    try:
        value = float(scale)
    except ValueError:
        raise trim.BenchError(f"SIGNOFF_IBIAS_SCALE is not a number: {scale!r}") from None
    path = os.path.join(env["DIR"], "header_ibias.spice")
    with open(path, "w") as handle:
        handle.write(f".include {env['HEADER']}\n.param ibias_scale = {value!r}\n")
    return dict(env, HEADER=path)


def trim_pins(env, code, sign):
    dvdd = float(env["DVDD"])
    lines = []
    for pin, level in zip(PINS, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"V{pin} {pin}_src 0 {level}")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    return lines


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def pair_deck(env, code, sign, amplitude):
    dvdd = float(env["DVDD"])
    second = FIRST + WIDTH + GAP
    stop = second + WIDTH + 2 * SETTLE
    phase_one = pwl([(0, 0), (FIRST, 0), (FIRST + EDGE, amplitude), (FIRST + WIDTH, amplitude),
                     (FIRST + WIDTH + EDGE, 0)])
    phase_two = pwl([(0, 0), (second, 0), (second + EDGE, -amplitude), (second + WIDTH, -amplitude),
                     (second + WIDTH + EDGE, 0)])
    short = pwl([(0, dvdd), (FIRST - LEAD, dvdd), (FIRST - LEAD + 5e-9, 0)])
    lines = ["pair: trimmed 2 mA pair, PD and SHORT from sources", trim.includes(env), trim.DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             f"Vone one 0 {phase_one}", f"Vtwo two 0 {phase_two}",
             "Bvin vin_src 0 V = v(vmid) + v(one) + v(two)", "Rvin vin_src vin 1k",
             "Rpd pd 0 100", f"Vshort short_src 0 {short}", "Rshort short_src short 100"]
    lines += trim_pins(env, code, sign)
    lines += ["Xload outp outn electrode", ".control",
              f"tran 20n {stop:.9g} 0 1u",
              "set ran = 0",
              "if length(time) > 0",
              f"  if time[length(time) - 1] > {stop * (1 - 1e-6):.9g}",
              "    set ran = 1",
              "  end",
              "end",
              "if $ran = 0",
              '  echo "Error: the transient did not run to its end"',
              "  quit 1",
              "end",
              "let iel = i(v.xload.vmeter)", "wrdata pair.txt iel", ".endc", ".end", ""]
    return "\n".join(lines), stop


def main():
    try:
        env = with_bias(trim.environment())
        untrimmed, code, sign, left = trim.search(env)
        plus, minus = full_scale.inputs(env, code, sign, measure.FULL_SCALE_A)
        amplitude = full_scale.amplitude(plus, minus)
        text, stop = pair_deck(env, code, sign, amplitude)
        path = os.path.join(env["DIR"], "pair.txt")
        if os.path.exists(path):
            os.remove(path)
        trim.run(env, "pair", text)
        t, i = measure.read_table(path, 1)
        if t[-1] < stop * (1 - 1e-6):
            raise trim.BenchError(f"pair.txt ends at {t[-1]:g} s, before {stop:g} s")
        net, error, amplitudes = measure.biphasic(t, i, FIRST, WIDTH, GAP, settle=SETTLE)
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA")
    print(f"# inputs for +-2 mA {plus:.6f} V and {minus:.6f} V, pair driven at +-{amplitude:.6f} V")
    print(f"# phase currents {amplitudes[0] * 1e3:.4f} mA, {amplitudes[1] * 1e3:.4f} mA")
    print(f"net_charge_pct = {net:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
