#!/usr/bin/env python3
"""Real-number model against the transistors: output current at half scale, and the release.

Short block runs of the channel at the corner give the model its parameters:
the transfer (best-fit slope within +-2 mA), the offset at code 0, the trim
step and the settling time after release. The model then runs in Icarus under
stim_seq with those parameters. Both are compared at +-1 mA, with the inputs
for it found on the trimmed channel, at the search's code and at a fixed code
of each sign, and on the current after SHORT opens. Prints model.error_pct and
the parameters.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim  # noqa: E402

HALF_SCALE = 1e-3
FULL_SCALE = 2e-3
FIXED_CODE = 16
SWEEP = (-1.0, 1.0, 0.2)   # V of VIN - VMID
RELEASE = 0.5e-6           # SHORT opens here in the release run
STOP = 3e-6
PINS = ["t0", "t1", "t2", "t3", "t4", "ts"]
VIN = ["Bvin vin_src 0 V = v(vmid) + v(drive)", "Rvin vin_src vin 1k"]
SUPPLIES = ["Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source"]


def controls(dvdd, code, sign, short="0"):
    lines = ["Vpd pd_src 0 0", "Rpd pd_src pd 100", f"Vshort short_src 0 {short}", "Rshort short_src short 100"]
    for pin, level in zip(PINS, trim.trim_levels(code, sign, dvdd)):
        lines += [f"V{pin} {pin}_src 0 {level}", f"R{pin} {pin}_src {pin} 100"]
    return lines


def roles(code, sign):
    """The trim codes compared, by role: the search's, and the fixed code with each sign."""
    return {"search": (code, sign), "high": (FIXED_CODE, 1), "low": (FIXED_CODE, 0)}


# TRANSISTORS

def sweep(env, code, sign):
    """Electrode current over VIN - VMID at the search's code."""
    dvdd = float(env["DVDD"])
    points = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    path = os.path.join(env["DIR"], "sweep.txt")
    if os.path.exists(path):
        os.remove(path)
    lines = ["model_sweep: transfer of the trimmed channel", trim.includes(env), trim.DUT] + SUPPLIES
    lines += ["Vdrive drive 0 0"] + VIN + controls(dvdd, code, sign)
    lines += ["Xload outp outn electrode_sweep", ".control", f"dc vdrive {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              f"if length(i(v.xload.vmeter)) = {points}", "  let iel = i(v.xload.vmeter)", "  wrdata sweep.txt iel",
              "end", ".endc", ".end", ""]
    trim.run(env, "model_sweep", "\n".join(lines))
    drive, current = measure.read_table(path, 1)
    if len(drive) != points:
        raise trim.BenchError(f"model_sweep: {len(drive)} of {points} points")
    return drive, current


def transfer(drive, current):
    """Best-fit slope (A/V) over exactly +-2 mA: the sweep's points inside, and the two ends."""
    drive, current = np.asarray(drive, float), np.asarray(current, float)
    inside = np.abs(current) < FULL_SCALE
    if np.count_nonzero(inside) < 5:
        raise trim.BenchError("fewer than five points of the sweep lie within +-2 mA")
    ends = [crossing(drive, current, -FULL_SCALE), crossing(drive, current, FULL_SCALE)]
    fit_drive = np.concatenate(([ends[0]], drive[inside], [ends[1]]))
    fit_current = np.concatenate(([-FULL_SCALE], current[inside], [FULL_SCALE]))
    return float(np.polyfit(fit_drive, fit_current, 1)[0])


def crossing(drive, current, target):
    """VIN - VMID (V) at which the current reaches target, between the sweep's points."""
    drive, current = np.asarray(drive, float), np.asarray(current, float)
    measure.increasing(drive, "sweep")
    if not np.all(np.diff(current) > 0):
        raise trim.BenchError("the current does not rise with VIN over the sweep")
    if not current[0] < target < current[-1]:
        raise trim.BenchError(f"the sweep does not reach {target * 1e3:g} mA")
    return float(np.interp(target, current, drive))


def half_scale(drive, current):
    """Transfer (A/V), the inputs for +-1 mA and the reason for a fallback, from the sweep.

    A channel that does not reach +-2 mA, or whose current does not rise over
    the sweep, cannot be fitted over exactly +-2 mA. The model is then given the
    whole sweep's best-fit line and compared where that line gives +-1 mA, so
    the bench still prints how far model and transistors disagree.
    """
    try:
        slope = transfer(drive, current)
        return slope, {"plus": crossing(drive, current, HALF_SCALE), "minus": crossing(drive, current, -HALF_SCALE)}, ""
    except trim.BenchError as reason:
        slope, offset = np.polyfit(np.asarray(drive, float), np.asarray(current, float), 1)
        if not slope > 0:
            raise trim.BenchError(f"{reason}, and the best-fit line of the sweep does not rise") from None
        inputs = {"plus": (HALF_SCALE - offset) / slope, "minus": (-HALF_SCALE - offset) / slope}
        return float(slope), {side: float(value) for side, value in inputs.items()}, str(reason)


def parse_points(name, text, labels):
    """Currents (A) printed as `point ROLE INPUT VALUE`, one for each label."""
    found = {}
    for role, side, value in re.findall(r"^point (\w+) (\w+) (\S+)$", text, re.M):
        if (role, side) in found:
            raise trim.BenchError(f"{name}: point {role} {side} was printed twice")
        found[(role, side)] = value
    values = {}
    for label in labels:
        try:
            values[label] = float(found[label])
        except KeyError:
            raise trim.BenchError(f"{name}: point {' '.join(label)} was not printed") from None
        except ValueError:
            raise trim.BenchError(f"{name}: point {' '.join(label)} failed or is garbled") from None
        if not math.isfinite(values[label]):
            raise trim.BenchError(f"{name}: point {' '.join(label)} is not finite")
    if set(found) != set(labels):
        raise trim.BenchError(f"{name}: unexpected points {sorted(set(found) - set(labels))}")
    return values


def static(env, codes, inputs):
    """Transistor current (A) at each role's code and each input, keyed (role, side)."""
    dvdd = float(env["DVDD"])
    lines = ["model_points: trimmed channel at half scale", trim.includes(env), trim.DUT] + SUPPLIES
    lines += ["Vdrive drive 0 0"] + VIN + controls(dvdd, 0, 0) + ["Xload outp outn electrode_sweep", ".control"]
    for role, (code, sign) in codes.items():
        for pin, level in zip(PINS, trim.trim_levels(code, sign, dvdd)):
            lines.append(f"alter v{pin} dc = {level}")
        for side, drive in inputs.items():
            lines.append(f"alter vdrive dc = {drive:.9g}")
            lines += trim.checked_op(f"point {role} {side}", "i(v.xload.vmeter)")
    lines += [".endc", ".end", ""]
    labels = [(role, side) for role in codes for side in inputs]
    return parse_points("model_points", trim.run(env, "model_points", "\n".join(lines)), labels)


def release(env, code, sign, drive):
    """Electrode current (A) against time from SHORT opening (s), with the input at +1 mA."""
    dvdd = float(env["DVDD"])
    path = os.path.join(env["DIR"], "release.txt")
    if os.path.exists(path):
        os.remove(path)
    lines = ["model_release: SHORT opens at half scale", trim.includes(env), trim.DUT] + SUPPLIES
    lines += [f"Vdrive drive 0 {drive:.9g}"] + VIN
    lines += controls(dvdd, code, sign, short=f"PWL(0 {dvdd} {RELEASE:.9g} {dvdd} {RELEASE + 5e-9:.9g} 0)")
    lines += ["Xload outp outn electrode", ".control", f"tran 2n {STOP:.9g} 0 5n",
              f"if vecmax(time) >= {STOP * (1 - 1e-9):.12g}", "  let iel = i(v.xload.vmeter)",
              "  wrdata release.txt iel", "end", ".endc", ".end", ""]
    trim.run(env, "model_release", "\n".join(lines))
    t, current = measure.read_table(path, 1)
    return released(t - RELEASE, current)


def released(t, current):
    """The record from the release on; the shorted electrode must carry nothing before it."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    measure.increasing(t, "release")
    before = t < 0
    if not np.any(before) or t[-1] <= 0:
        raise trim.BenchError("the release record does not span the release")
    if np.max(np.abs(current[before])) > 0.01 * abs(current[-1]):
        raise trim.BenchError("the electrode carries current while SHORT is closed")
    return t, current


# MODEL

def model(env, parameters, code, sign, inputs):
    """Static currents keyed (role, side), the release trace and the current asleep, from Icarus."""
    folder = env["DIR"]
    image = os.path.join(folder, "model_tb.vvp")
    values = dict(parameters, PLUS=inputs["plus"], MINUS=inputs["minus"], TRACE=STOP - RELEASE)
    overrides = [f"-Pstim_model_tb.{name}={float(value):.9e}" for name, value in values.items()]
    overrides += [f"-Pstim_model_tb.CODE={int(code)}", f"-Pstim_model_tb.SIGN={int(sign)}",
                  f"-Pstim_model_tb.FIXED={FIXED_CODE}"]
    sources = [os.path.join(trim.ROOT, path) for path in
               ("rtl/stim_seq.sv", "rtl/stim_channel_model.sv", "benches/model_tb.sv")]
    steps = [["iverilog", "-g2012", "-s", "stim_model_tb", "-o", image] + overrides + sources, ["vvp", "-n", image]]
    output = ""
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        output += result.stdout + result.stderr
        if result.returncode != 0:
            break
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise trim.BenchError("the model run failed; see model_tb.log")
    return currents(output)


def currents(output):
    """Points keyed (role, side), the release trace (s, A) and the current asleep, as printed."""
    # iverilog reports a bad parameter override as an error and still exits 0
    if re.search(r"error|fatal", output, re.I):
        raise trim.BenchError("the model run reported an error; see model_tb.log")
    labels = [(role, side) for role in ("search", "high", "low") for side in ("plus", "minus")]
    points = parse_points("the model run", output, labels)
    asleep = re.findall(r"^asleep_a = (\S+)$", output, re.M)
    trace = re.findall(r"^trace (\S+) (\S+)$", output, re.M)
    try:
        if len(asleep) != 1:
            raise ValueError
        asleep = float(asleep[0])
        t, i = np.array([[float(a), float(b)] for a, b in trace]).reshape(-1, 2).T
    except ValueError:
        raise trim.BenchError("the model run printed no current asleep, or a garbled one or trace") from None
    if len(t) < 5 or not (math.isfinite(asleep) and np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise trim.BenchError("the model run printed a short or non-finite trace")
    # the model is muted until SHORT opens, which its own test checks
    return points, (np.concatenate(([0.0], t)), np.concatenate(([0.0], i))), asleep


# COMPARISON

def error_pct(model_a, transistor_a):
    """Worst relative error (%) of the model over the points."""
    worst = 0.0
    for name, reference in transistor_a.items():
        if reference == 0:
            raise trim.BenchError(f"the transistors give zero current at {name}")
        worst = max(worst, 100 * abs(model_a[name] - reference) / abs(reference))
    return worst


def settle_error_pct(model_trace, transistor_trace):
    """Largest difference after release (% of the transistors' final current) once either has settled.

    Both traces run from SHORT opening. The window starts at the earlier of the
    two settling times, so a model that settles too slowly or too fast, or to
    another value, is out by more than the 1 % that each may still be off there.
    Each must settle within the first half of its record.
    Returns the error and the transistors' and the model's settling times (s).
    """
    (mt, mi), (t, i) = model_trace, transistor_trace
    settle = measure.settle_time(t, i, 0.0, t[-1])
    settle_model = measure.settle_time(mt, mi, 0.0, mt[-1])
    end = min(t[-1], mt[-1])
    start = min(settle, settle_model)
    # the final value is read at the end, so the record must run well past the settling
    if max(settle, settle_model) > end / 2:
        raise trim.BenchError("a trace does not settle within the first half of the record")
    grid = np.union1d(t[(t >= start) & (t <= end)], mt[(mt >= start) & (mt <= end)])
    difference = np.interp(grid, mt, mi) - np.interp(grid, t, i)
    return 100 * float(np.max(np.abs(difference))) / abs(i[-1]), settle, settle_model


def main():
    try:
        env = trim.environment()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temp != temp:
            raise trim.BenchError("SIGNOFF_TEMP is not set; run this through signoff")
        untrimmed, plus, minus = trim.trim_range(env)
        code, sign, left = trim.search_from(env, untrimmed, plus, minus)
        drive, current = sweep(env, code, sign)
        slope, inputs, fallback = half_scale(drive, current)
        codes = roles(code, sign)
        transistors = static(env, codes, inputs)
        trace = release(env, code, sign, inputs["plus"])
        settle = measure.settle_time(trace[0], trace[1], 0.0, trace[0][-1])
        parameters = {"TRANSFER": slope, "TEMP": temp, "OFFSET": untrimmed,
                      "TRIM_STEP": (plus - minus) / (2 * trim.CODE_MAX), "SETTLE": settle}
        points, model_trace, asleep = model(env, parameters, code, sign, inputs)
        if asleep != 0:
            raise trim.BenchError("the model still drives the output after sleep")
        static_error = error_pct(points, transistors)
        release_error, _, settle_model = settle_error_pct(model_trace, trace)
    except (trim.BenchError, measure.MeasureError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    if fallback:
        print(f"# {fallback}: the model takes the whole sweep's best-fit line")
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA;"
          f" inputs {inputs['plus']:.4f} V and {inputs['minus']:.4f} V for +-1 mA")
    for role, (role_code, role_sign) in codes.items():
        for side in inputs:
            print(f"# code {role_code} sign {role_sign} {side}: model {points[(role, side)] * 1e3:.6g} mA,"
                  f" transistors {transistors[(role, side)] * 1e3:.6g} mA")
    print(f"transfer_ma_per_v = {slope * 1e3:.6g}")
    print(f"offset_ua = {untrimmed * 1e6:.6g}")
    print(f"trim_step_ua = {parameters['TRIM_STEP'] * 1e6:.6g}")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"model_settle_us = {settle_model * 1e6:.6g}")
    print(f"static_error_pct = {static_error:.6g}")
    print(f"release_error_pct = {release_error:.6g}")
    print(f"error_pct = {max(static_error, release_error):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
