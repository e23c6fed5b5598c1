#!/usr/bin/env python3
"""Self-checking Icarus bench of stim_seq driving the channel model.

Compiles rtl/stim_seq.sv, rtl/stim_channel_model.sv and benches/sequencer_tb.sv
into $SIGNOFF_DIR (build/rtl outside signoff), runs it and prints failures,
unknown_outputs and the lead figures. Exits non-zero when the compile or the
run fails or a figure is missing; with --strict, also when a check failed.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
SOURCES = ("rtl/stim_seq.sv", "rtl/stim_channel_model.sv", "benches/sequencer_tb.sv")
FIGURES = ("latency_min_us", "latency_max_us", "settle_us", "least_lead_us", "failures", "unknown_outputs")


class BenchError(Exception):
    pass


def step(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write(output)
    return result.returncode, output


def run(folder):
    image = os.path.join(folder, "sequencer_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    with open(os.path.join(folder, "sequencer_tb.log"), "w") as log:
        status, output = step(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", image] + sources, folder, log)
        # iverilog can report an error and still exit 0
        if status != 0 or re.search(r"error", output, re.I):
            raise BenchError(f"iverilog failed; see {log.name}")
        status, output = step(["vvp", "-n", image], folder, log)
    if status != 0 or re.search(r"^error|fatal", output, re.I | re.M):
        raise BenchError(f"the bench did not finish; see {log.name}")
    return output


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the bench printed no " + ", ".join(missing))
    try:
        return {name: float(found[name]) for name in FIGURES}
    except ValueError:
        raise BenchError("a figure is not a number") from None


def main():
    strict = "--strict" in sys.argv[1:]
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/rtl"))
    os.makedirs(folder, exist_ok=True)
    try:
        output = run(folder)
        values = figures(output)
    except BenchError as failure:
        print(f"sequencer_bench: {failure}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("FAIL") or "unknown output" in line:
            print("# " + line)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    if strict and (values["failures"] != 0 or values["unknown_outputs"] != 0):
        print("sequencer_bench: checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
