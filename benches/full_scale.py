"""Inputs that drive the channel to a given electrode current, found on the channel itself."""
import re

import trim

TOLERANCE = 5e-4   # of the target current
TRIES = 6          # operating points per target
VOLTS_PER_MA = 0.4  # first guess, about the nominal transfer


def guard(failure):
    """Control lines that stop ngspice when the analysis just run failed."""
    return ["if $sim_status", f'  echo "Error: {failure}"', "  quit 1", "end"]


def search(meter, target, start, result):
    """Control lines of a secant search for the input at which `meter` reads `target` (A).

    The input is the dc value of vdrive. The search starts at the control
    expression `start`, stops within TOLERANCE after at most TRIES operating
    points, and leaves the input in the variable `result`.
    """
    goal = f"({target:.9g})"
    tolerance = f"{abs(target) * TOLERANCE:.6g}"
    return [f"let start = {start}", 'set drive = "$&start"', "set first = 1",
            f"repeat {TRIES}",
            "  alter vdrive dc = $drive",
            "  op"] + ["  " + line for line in guard("an operating point of the search failed")] + [
            f"  let current = {meter}",
            f"  if abs(current - {goal}) < {tolerance}",
            "    break",
            "  end",
            "  if $first",
            f"    let next = $drive * {goal} / current",
            "    set first = 0",
            "  else",
            f"    let next = $drive + ({goal} - current) * ($drive - $last_drive) / (current - $last_current)",
            "  end",
            "  set last_drive = $drive",
            '  set last_current = "$&current"',
            '  set drive = "$&next"',
            "end",
            f"if abs(current - {goal}) >= {tolerance}",
            f'  echo "Error: no input gives {target * 1e3:g} mA"',
            "  quit 1",
            "end",
            f"set {result} = $drive"]


def inputs(env, code, sign, level):
    """VIN - VMID (V) for +level and -level (A) at a trim code, on the DC electrode.

    The channel is awake with its short open, and the electrode's opposing
    source stands for the blocking capacitor at the end of a phase.
    """
    dvdd = float(env["DVDD"])
    pins = ["t0", "t1", "t2", "t3", "t4", "ts"]
    lines = [f"full_scale: inputs for +-{level * 1e3:g} mA at trim code {code}, sign {sign}",
             trim.includes(env), trim.DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             "Vdrive drive 0 0", "Bvin vin_src 0 V = v(vmid) + v(drive)", "Rvin vin_src vin 1k",
             "Rpd pd 0 100", "Rshort short 0 100"]
    for pin, voltage in zip(pins, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"V{pin} {pin}_src 0 {voltage}")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    lines += ["Xload outp outn electrode_sweep", ".control"]
    meter = "i(v.xload.vmeter)"
    lines += search(meter, level, f"{VOLTS_PER_MA * level * 1e3:.6g}", "positive")
    lines += search(meter, -level, "-$positive", "negative")
    lines += ['echo "input positive $positive"', 'echo "input negative $negative"', ".endc", ".end", ""]
    found = dict(re.findall(r"^input (positive|negative) (\S+)$", trim.run(env, "full_scale", "\n".join(lines)), re.M))
    try:
        positive, negative = float(found["positive"]), float(found["negative"])
    except (KeyError, ValueError):
        raise trim.BenchError("full_scale: an input was not printed") from None
    if not positive > 0 > negative:
        raise trim.BenchError(f"full_scale: inputs {positive:g} V and {negative:g} V do not straddle VMID")
    return positive, negative


def amplitude(positive, negative):
    """One input for both phases of a pair: the larger of those for +level and -level (V).

    Neither phase is then below its level, and the channel's asymmetry between
    the phases stays in the figure instead of being cancelled by the drive.
    """
    if not positive > 0 > negative:
        raise trim.BenchError(f"inputs {positive:g} V and {negative:g} V do not straddle VMID")
    return max(positive, -negative)
