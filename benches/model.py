#!/usr/bin/env python3
"""Real-number model against the transistors, output current at half scale.

Short block runs of the channel at the corner give the model its parameters:
the transfer (best-fit slope at trim code 0), the offset at code 0, the trim
step and the settling time after release. The model then runs in Icarus under
stim_seq with those parameters and the trim code that the search finds, and
its current at half scale of each sign is compared with the trimmed
transistors. Prints model.error_pct and the parameters.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim  # noqa: E402

RELEASE = 12e-6   # SHORT opens here in the settling run
STOP = 40e-6
PINS = ["t0", "t1", "t2", "t3", "t4", "ts"]
VIN = "Bvin vin_src 0 V = v(vmid) + v(drive) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)"


def full_scale_input(temp):
    """VIN - VMID for 2 mA at temp (C), as the fixture scales it."""
    with open(os.path.join(trim.ROOT, "benches/fixture.inc")) as handle:
        found = re.search(r"^\.param vfs27\s*=\s*(\S+)", handle.read(), re.M)
    if not found:
        raise trim.BenchError("benches/fixture.inc sets no vfs27")
    return float(found.group(1)) * ((temp + 273.15) / 300.15) ** 0.9


def controls(dvdd, code, sign, pd="0", short="0"):
    lines = [f"Vpd pd_src 0 {pd}", "Rpd pd_src pd 100", f"Vshort short_src 0 {short}", "Rshort short_src short 100"]
    for pin, level in zip(PINS, trim.trim_levels(code, sign, dvdd)):
        lines += [f"V{pin} {pin}_src 0 {level}", f"R{pin} {pin}_src {pin} 100"]
    return lines


def static(env, code, sign):
    """Sweep at code 0 to full scale of each sign, then half scale of each sign at the code found."""
    dvdd = float(env["DVDD"])
    lines = ["model_static: transfer at code 0 and trimmed current at half scale", trim.includes(env), trim.DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             "Vdrive drive 0 0", VIN, "Rvin vin_src vin 1k"]
    lines += controls(dvdd, 0, 0)
    lines += ["Xload outp outn electrode_sweep", ".control", "dc vdrive -1 1 0.1",
              "let vd = v(vin_src) - v(vmid)", "let iel = i(v.xload.vmeter)", "wrdata sweep.txt vd iel"]
    for pin, level in zip(PINS, trim.trim_levels(code, sign, dvdd)):
        lines.append(f"alter v{pin} dc = {level}")
    for name, drive in (("plus", 0.5), ("minus", -0.5)):
        lines += [f"alter vdrive dc = {drive}", "op", f"echo \"half {name} $&i(v.xload.vmeter)\""]
    lines += [".endc", ".end", ""]
    found = dict(re.findall(r"^half (plus|minus) (\S+)$", trim.run(env, "model_static", "\n".join(lines)), re.M))
    try:
        half = {name: float(found[name]) for name in ("plus", "minus")}
    except (KeyError, ValueError):
        raise trim.BenchError("model_static: a half-scale current was not printed") from None
    _, vin, current = measure.read_table(os.path.join(env["DIR"], "sweep.txt"), 2)
    slope, _ = measure.linearity(vin, current)
    return slope, half


def settling(env, code, sign):
    """Time from SHORT opening at half scale to within 1 % of the final current."""
    dvdd = float(env["DVDD"])
    lines = ["model_settle: release at half scale after power-down", trim.includes(env), trim.DUT,
             "Xsupplies vdd dvdd vsup supplies", "Xbias vsup ibias ibias_source",
             "Vdrive drive 0 0.5", VIN, "Rvin vin_src vin 1k"]
    lines += controls(dvdd, code, sign, pd=f"PWL(0 {dvdd} 1u {dvdd} 1.005u 0)",
                      short=f"PWL(0 {dvdd} {RELEASE:.9g} {dvdd} {RELEASE + 5e-9:.9g} 0)")
    lines += ["Xload outp outn electrode", ".control", f"tran 20n {STOP:.9g} 0 50n",
              "let iel = i(v.xload.vmeter)", "wrdata settle.txt iel", ".endc", ".end", ""]
    trim.run(env, "model_settle", "\n".join(lines))
    t, i = measure.read_table(os.path.join(env["DIR"], "settle.txt"), 1)
    return measure.settle_time(t, i, RELEASE, STOP)


def model(env, parameters, code, sign, half):
    """Half-scale currents of the model in Icarus, keyed plus, minus and asleep."""
    folder = env["DIR"]
    image = os.path.join(folder, "model_tb.vvp")
    overrides = [f"-Pstim_model_tb.{name}={float(value):.9e}" for name, value in dict(parameters, HALF=half).items()]
    overrides += [f"-Pstim_model_tb.CODE={int(code)}", f"-Pstim_model_tb.SIGN={int(sign)}"]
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
    """Currents printed by the model testbench, keyed plus, minus and asleep (A)."""
    # iverilog reports a bad parameter override as an error and still exits 0
    if re.search(r"error|fatal", output, re.I):
        raise trim.BenchError("the model run reported an error; see model_tb.log")
    found = {}
    for name, value in re.findall(r"^(plus|minus|asleep)_a = (\S+)$", output, re.M):
        if name in found:
            raise trim.BenchError(f"the model run printed {name}_a twice")
        found[name] = value
    try:
        values = {name: float(found[name]) for name in ("plus", "minus", "asleep")}
    except (KeyError, ValueError):
        raise trim.BenchError("the model run printed no current or a garbled one; see model_tb.log") from None
    if any(value != value for value in values.values()):
        raise trim.BenchError("the model run printed nan")
    return values


def error_pct(model_a, transistor_a):
    """Worst relative error (%) of the model over the points of both signs."""
    worst = 0.0
    for name, reference in transistor_a.items():
        if reference == 0:
            raise trim.BenchError(f"the transistors give zero current at {name}")
        worst = max(worst, 100 * abs(model_a[name] - reference) / abs(reference))
    return worst


def main():
    try:
        env = trim.environment()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temp != temp:
            raise trim.BenchError("SIGNOFF_TEMP is not set; run this through signoff")
        untrimmed, plus, minus = trim.trim_range(env)
        code, sign, left = trim.search_from(env, untrimmed, plus, minus)
        slope, half = static(env, code, sign)
        settle = settling(env, code, sign)
        parameters = {"TRANSFER": slope, "TEMP": temp, "OFFSET": untrimmed,
                      "TRIM_STEP": (plus - minus) / (2 * trim.CODE_MAX), "SETTLE": settle}
        currents = model(env, parameters, code, sign, 0.5 * full_scale_input(temp))
        if currents["asleep"] != 0:
            raise trim.BenchError("the model still drives the output after sleep")
        error = error_pct(currents, half)
    except (trim.BenchError, measure.MeasureError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    print(f"# trim code {code}, sign {sign}, offset left {left * 1e6:.3f} uA")
    print(f"# model {currents['plus'] * 1e3:.6g} and {currents['minus'] * 1e3:.6g} mA,"
          f" transistors {half['plus'] * 1e3:.6g} and {half['minus'] * 1e3:.6g} mA")
    print(f"transfer_ma_per_v = {slope * 1e3:.6g}")
    print(f"offset_ua = {untrimmed * 1e6:.6g}")
    print(f"trim_step_ua = {parameters['TRIM_STEP'] * 1e6:.6g}")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
