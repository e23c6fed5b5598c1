#!/usr/bin/env python3
"""Figures of the leaf benches and of the drive, from the files that their decks write."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

CODES = 32
COPIES = 5


class LeafError(Exception):
    pass


# READING

def read_values(path, counts):
    """Numbers of a file of `key value ...` lines, keyed, each key once with its count of values."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise LeafError(f"{path}: {error.strerror}") from None
    found = {}
    for words in lines:
        key = words[0]
        if key not in counts:
            raise LeafError(f"{path}: unexpected line {' '.join(words)}")
        if key in found:
            raise LeafError(f"{path}: {key} appears twice")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise LeafError(f"{path}: {key} has a value that is not a number") from None
        if len(values) != counts[key] or not all(math.isfinite(value) for value in values):
            raise LeafError(f"{path}: {key} needs {counts[key]} finite values")
        found[key] = values
    missing = sorted(set(counts) - set(found))
    if missing:
        raise LeafError(f"{path}: {', '.join(missing)} missing, so an analysis did not run")
    return found


def read_codes(path):
    """Rows of sign, code, current from OUTP and current from OUTN (A), one for every code and sign."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise LeafError(f"{path}: {error.strerror}") from None
    table = {}
    for words in lines:
        try:
            sign, code = int(words[0]), int(float(words[1]))
            currents = [float(word) for word in words[2:]]
        except (ValueError, IndexError):
            raise LeafError(f"{path}: garbled line {' '.join(words)}") from None
        if len(currents) != 2 or not all(math.isfinite(value) for value in currents):
            raise LeafError(f"{path}: garbled line {' '.join(words)}")
        if sign not in (0, 1) or not 0 <= code < CODES or (sign, code) in table:
            raise LeafError(f"{path}: sign {sign}, code {code} is out of range or repeated")
        table[(sign, code)] = currents
    if len(table) != 2 * CODES:
        raise LeafError(f"{path}: {len(table)} of {2 * CODES} codes, so an operating point did not run")
    return table


# TRIM DAC

def dac(table):
    """Worst |DNL| (LSB) over both signs, and the LSB (A) of each sign.

    TRIM_SIGN = 1 sinks from OUTN and 0 from OUTP. Each sign is judged on the
    lead that it must sink from, with its end-point LSB, so a DAC steered to the
    wrong lead has no steps there and fails.
    """
    worst, lsb = 0.0, {}
    for sign, lead in ((1, 1), (0, 0)):
        current = np.array([table[(sign, code)][lead] for code in range(CODES)])
        step = (current[-1] - current[0]) / (CODES - 1)
        if not step > 0:
            raise LeafError(f"sign {sign}: the current from its lead does not grow with the code")
        dnl = np.diff(current) / step - 1
        worst = max(worst, float(np.max(np.abs(dnl))))
        lsb[sign] = float(step)
    return worst, lsb


# SHORTING SWITCH

def on_resistance(volts, amps):
    """Switch resistance (Ohm) from the voltage across it and the current through it."""
    if not amps > 0:
        raise LeafError("no current flows through the closed switch")
    return volts / amps


def check_open(gates, vdd):
    """Every (nMOS gate, pMOS gate) pair must hold its transmission gate off."""
    for gate_n, gate_p in gates:
        if not (gate_n < 0.1 * vdd and gate_p > 0.9 * vdd):
            raise LeafError(f"a switch that must be open has gates at {gate_n:.3g} V and {gate_p:.3g} V")


def release_charge(t, current, gate_n, gate_p, release, vdd):
    """Charge (C) through the electrode from the release to the end of the record.

    The switch must be closed before the release and open at the end, or the
    record shows no release at all.
    """
    t = np.asarray(t, float)
    measure.increasing(t, "release")
    before = t < release
    if not np.any(before) or t[-1] <= release:
        raise LeafError("the record does not span the release")
    closed = (np.asarray(gate_n)[before] > 0.9 * vdd) & (np.asarray(gate_p)[before] < 0.1 * vdd)
    if not np.all(closed):
        raise LeafError("the switch is not closed before the release")
    check_open([(gate_n[-1], gate_p[-1])], vdd)
    return measure.integral(t, current, release, t[-1])


# BIAS

def bias(values):
    """Worst copy error (% of the IBIAS pin current) and VMID error (V) from half of VDD."""
    pin = values["ibias"][0]
    if not pin > 0:
        raise LeafError("no current flows into the IBIAS pin")
    copies = [values[f"copy{k}"][0] for k in range(1, COPIES + 1)]
    worst = max(100 * abs(copy / pin - 1) for copy in copies)
    return worst, values["vmid"][0] - values["vdd"][0] / 2


# DRIVE

def drive_error(vin, vmid, vp, vn):
    """Largest error (V) of VP from VIN and of VN from its mirror about VMID."""
    vin, vmid, vp, vn = (np.asarray(x, float) for x in (vin, vmid, vp, vn))
    measure.increasing(vin - vmid, "drive sweep")
    return float(max(np.max(np.abs(vp - vin)), np.max(np.abs(vn - (2 * vmid - vin)))))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="figure", required=True)
    p = sub.add_parser("dac", help="file: sign, code and the current from each lead")
    p.add_argument("codes")
    p = sub.add_parser("switch", help="files: operating points, release transient")
    p.add_argument("points")
    p.add_argument("release")
    p.add_argument("--at", type=float, required=True, help="release time (s)")
    p = sub.add_parser("bias", help="file: pin current, copies, VMID and VDD")
    p.add_argument("values")
    p = sub.add_parser("drive", help="table: VIN, VMID, VP, VN over the sweep")
    p.add_argument("table")
    args = parser.parse_args(argv)
    try:
        if args.figure == "dac":
            worst, lsb = dac(read_codes(args.codes))
            print(f"# LSB {lsb[1] * 1e6:.4f} uA sinking from OUTN, {lsb[0] * 1e6:.4f} uA from OUTP")
            print(f"lsb_ua = {min(lsb.values()) * 1e6:.6g}")
            print(f"dnl_lsb = {worst:.6g}")
        elif args.figure == "switch":
            values = read_values(args.points, {"vdd": 1, "on_v": 1, "on_a": 1, "leak_a": 4, "open_gates": 4})
            vdd = values["vdd"][0]
            gates = values["open_gates"]
            check_open([(gates[0], gates[1]), (gates[2], gates[3])], vdd)
            ron = on_resistance(values["on_v"][0], values["on_a"][0])
            leak = max(abs(value) for value in values["leak_a"])
            t, current, gate_n, gate_p = measure.read_table(args.release, 3)
            charge = release_charge(t, current, gate_n, gate_p, args.at, vdd)
            print(f"ron_ohm = {ron:.6g}")
            print(f"leakage_na = {leak * 1e9:.6g}")
            print(f"charge_pc = {charge * 1e12:.6g}")
        elif args.figure == "bias":
            values = read_values(args.values, dict({"ibias": 1, "vmid": 1, "vdd": 1},
                                                   **{f"copy{k}": 1 for k in range(1, COPIES + 1)}))
            worst, vmid = bias(values)
            print(f"ibias_ua = {values['ibias'][0] * 1e6:.6g}")
            print(f"copy_error_pct = {worst:.6g}")
            print(f"vmid_error_mv = {vmid * 1e3:.6g}")
        elif args.figure == "drive":
            vin, vmid, vp, vn = measure.read_table(args.table, 4)[1:]
            print(f"error_mv = {drive_error(vin, vmid, vp, vn) * 1e3:.6g}")
    except (LeafError, measure.MeasureError) as error:
        print(f"{args.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
