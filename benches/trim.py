#!/usr/bin/env python3
"""Offset trim of the channel: untrimmed offset, trim search and trimmed offset.

Run by the sign-off tool as a command bench, once per corner and mismatch
sample; the models come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST. Prints offset_ua and untrimmed_ua.
"""
import math
import numbers
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
CODE_MAX = 31

# The channel is the first instance of every deck, so that a mismatch sample
# draws the same values for its devices in the trim search and in the run
# that applies the code found.
DUT = "Xdut vdd 0 dvdd ibias vin vmid outp outn pd short t0 t1 t2 t3 t4 ts stim_channel"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ["SIGNOFF_" + name] for name in ("HEADER", "NETLIST", "DIR", "DVDD")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def includes(env):
    paths = [env["HEADER"], env["NETLIST"]] + [os.path.join(ROOT, p) for p in (
        "benches/fixture.inc", "spice/stim_drive.spice", "spice/stim_channel.spice")]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    return "".join(f".include {path}\n" for path in paths)


def run(env, name, text):
    folder = env["DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed in {name}; see {name}.log")
    # Icarus only prints this when d_cosim names a file that is not there, and the run goes on
    if "Unable to open input file" in result.stdout + result.stderr:
        raise BenchError(f"the co-simulated sequencer was not found in {name}; see {name}.log")
    return result.stdout


def trim_levels(code, sign, dvdd):
    bits = [(code >> k) & 1 for k in range(5)] + [sign]
    return [dvdd if bit else 0.0 for bit in bits]


def checked_op(label, expression):
    """Control lines of one operating point that print `label value` only if it ran.

    ngspice keeps the last plot's vectors when an analysis fails, so every plot
    is dropped first: a failed op then leaves nothing to print, and the label
    comes out as failed.
    """
    return ["destroy all", "op", f"if length({expression}) = 1", f"  echo \"{label} $&{expression}\"",
            "else", f"  echo \"{label} failed\"", "end"]


def parse_offsets(name, text, count):
    """Offsets (A) printed as `offset INDEX VALUE`, one for each index below count."""
    found = {}
    for index, value in re.findall(r"^offset (\d+) (\S+)$", text, re.M):
        if index in found:
            raise BenchError(f"{name}: offset {index} was printed twice")
        found[index] = value
    try:
        values = [float(found[str(index)]) for index in range(count)]
    except KeyError as missing:
        raise BenchError(f"{name}: offset {missing.args[0]} was not printed") from None
    except ValueError:
        raise BenchError(f"{name}: an operating point failed or printed a garbled offset") from None
    if len(found) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name}: offsets do not match the {count} codes")
    return values


def offsets(env, name, codes):
    """Electrode current at zero input for each (code, sign), in one ngspice session."""
    dvdd = float(env["DVDD"])
    pins = ["t0", "t1", "t2", "t3", "t4", "ts"]
    lines = [f"{name}: offset at zero input for {len(codes)} trim codes", includes(env), DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             "Rvin vmid vin 1k", "Vzero zero 0 0", "Rpd pd 0 100", "Rshort short 0 100"]
    for pin in pins:
        lines.append(f"V{pin} {pin}_src 0 0")
        lines.append(f"R{pin} {pin}_src {pin} 100")
    lines.append("Xload outp outn zero electrode_dc")
    lines.append(".control")
    for index, (code, sign) in enumerate(codes):
        for pin, level in zip(pins, trim_levels(code, sign, dvdd)):
            lines.append(f"alter v{pin} dc = {level}")
        lines += checked_op(f"offset {index}", "i(v.xload.vmeter)")
    lines += [".endc", ".end", ""]
    return parse_offsets(name, run(env, name, "\n".join(lines)), len(codes))


def finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def choose(untrimmed, plus, minus):
    """Sign and a first code from the currents at code 0 and at full code of each sign."""
    if not all(finite(value) for value in (untrimmed, plus, minus)):
        raise BenchError(f"trim range {untrimmed!r}, {plus!r}, {minus!r} is not three finite currents")
    steps = {1: (plus - untrimmed) / CODE_MAX, 0: (minus - untrimmed) / CODE_MAX}
    for sign, step in steps.items():
        if step * untrimmed < 0:
            return sign, min(CODE_MAX, max(0, round(-untrimmed / step)))
    raise BenchError("neither trim sign moves the offset towards zero")


def trim_range(env):
    """Offset at code 0 and at full code of each sign (A)."""
    return offsets(env, "trim_range", [(0, 0), (CODE_MAX, 1), (CODE_MAX, 0)])


def search_from(env, untrimmed, plus, minus):
    """Best code and sign near the first guess, and the offset left at that code (A)."""
    if untrimmed == 0:
        return 0, 0, 0.0
    sign, code = choose(untrimmed, plus, minus)
    candidates = sorted({max(0, min(CODE_MAX, code + k)) for k in (-1, 0, 1)})
    left = offsets(env, "trim_search", [(c, sign) for c in candidates])
    if len(left) != len(candidates) or not all(finite(value) for value in left):
        raise BenchError(f"trim_search: {left!r} are not {len(candidates)} finite offsets")
    best = min(range(len(candidates)), key=lambda k: abs(left[k]))
    return candidates[best], sign, left[best]


def search(env):
    """Untrimmed offset, best code and sign, and the offset left at that code (A)."""
    untrimmed, plus, minus = trim_range(env)
    return (untrimmed,) + search_from(env, untrimmed, plus, minus)


def main():
    try:
        env = environment()
        untrimmed, code, sign, left = search(env)
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}")
    print(f"offset_ua = {abs(left) * 1e6:.6g}")
    print(f"untrimmed_ua = {abs(untrimmed) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
