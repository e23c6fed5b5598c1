#!/usr/bin/env python3
"""Output common mode at zero drive at the crossings ss_rlow and ff_rhigh.

signoff runs this at its corners ss and ff. The bench keeps their devices,
supply and temperature and takes the passives to the other extreme, low at ss
and high at ff, by swapping the header's res/cap corner file. Prints
cm_error_mv.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

# corner: (passives that signoff gives it, passives of the crossing)
CROSSINGS = {"ss": ("high", "low"), "ff": ("low", "high")}


def crossed_header(text, corner):
    """The header with the passives of the crossing in place of the corner's own.

    The kit sets the passives in two places, the continuous parameters of
    res_high_po and MIM and the res/cap corner files, and both are swapped.
    """
    if corner not in CROSSINGS:
        raise trim.BenchError(f"corner {corner} has no crossing; run this at ss or ff")
    own, other = CROSSINGS[corner]
    swaps = [(f"parameters_res_{own}.spice", f"parameters_res_{other}.spice", 1),
             (f"parameters_cap_{own}.spice", f"parameters_cap_{other}.spice", 1),
             (f"rescap/res_{own}__cap_{own}.spice", f"rescap/res_{other}__cap_{other}.spice", 1),
             (f"rescap/res_{own}__cap_{own}__lin.spice", f"rescap/res_{other}__cap_{other}__lin.spice", 1)]
    for name, replacement, count in swaps:
        pattern = re.compile(r"^(\.include\s+\S*/)" + re.escape(name), re.M)
        text, made = pattern.subn(lambda match: match.group(1) + replacement, text)
        if made != count:
            raise trim.BenchError(f"the header includes {name} {made} times, not {count}")
    return text


def deck(env, header):
    includes = trim.includes(env).replace(f".include {env['HEADER']}\n", f".include {header}\n", 1)
    lines = ["crossing: output common mode at zero drive", includes, trim.DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             "Rvin vmid vin 1k", "Vzero zero 0 0", "Rpd pd 0 100", "Rshort short 0 100"]
    lines += [f"R{pin} {pin} 0 100" for pin in ("t0", "t1", "t2", "t3", "t4", "ts")]
    lines += ["Xload outp outn zero electrode_dc", ".control", "let cm_error = -1", "op",
              "let cm_error = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vmid))",
              "echo \"cm_error_mv = $&cm_error\"", ".endc", ".end", ""]
    return "\n".join(lines)


def common_mode(output):
    found = re.findall(r"^cm_error_mv = (\S+)$", output, re.M)
    if len(found) != 1:
        raise trim.BenchError("the deck printed no common-mode error, or two")
    value = float(found[0])
    if not value >= 0:
        raise trim.BenchError("the operating point did not run")
    return value


def main():
    try:
        env = trim.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        with open(env["HEADER"]) as handle:
            text = crossed_header(handle.read(), corner)
        header = os.path.join(env["DIR"], "crossing_header.spice")
        with open(header, "w") as handle:
            handle.write(text)
        value = common_mode(trim.run(env, "crossing", deck(env, header)))
    except trim.BenchError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    print(f"# passives {CROSSINGS[corner][1]}")
    print(f"cm_error_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
