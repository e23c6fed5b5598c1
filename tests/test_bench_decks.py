import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import full_scale  # noqa: E402
import pair  # noqa: E402
import trim  # noqa: E402

# Each deck runs in ngspice around this stand-in channel, whose behavioural
# sources give every figure a known answer.
STANDIN = os.path.join(ROOT, "tests", "cases", "standin_channel.spice")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
VDD = 5.0


def run_deck(bench, params=None, extra=""):
    """Run benches/BENCH.sp on the stand-in; returns (exit status, figures, output)."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    body = body.replace(".include spice/stim_drive.spice\n", "")
    body = body.replace(".include spice/stim_channel.spice", f".include {STANDIN}")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    overrides = "".join(f".param {name} = {value}\n" for name, value in (params or {}).items())
    head = f".param vdd = {VDD}\n.param dvdd = 1.8\n.include {ROOT}/benches/defaults.inc\n"
    end = body.rindex(".end")
    deck = title + "\n" + head + body[:end] + extra + overrides + body[end:]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result.returncode, figures, output


# HEADROOM OF THE STAND-IN
# The same margins as the stand-in's sources, for a drive current i (A).

def margins(i, tilt, shift=0.0):
    m_np, m_nn = 0.6 - shift + tilt * i, 0.7 - shift - tilt * i
    m_pp, m_pn = 0.5 - 2 * tilt * i, 0.8 + 2 * tilt * i
    m_pcp, m_pcn = 0.4 + 3 * tilt * i, 0.9 - 3 * tilt * i
    m_ncp = VDD - 1.2 - m_np - m_pp - m_pcp
    m_ncn = VDD - 1.2 - m_nn - m_pn - m_pcn
    xnp, xnn = 0.3 + m_np, 0.3 + m_nn
    xpp, xpn = VDD - 0.3 - m_pp, VDD - 0.3 - m_pn
    outpi, outni = xnp + 0.3 + m_ncp, xnn + 0.3 + m_ncn
    vcn, vcp = max(xnp, xnn) + 1.0, min(xpp, xpn) - 1.0
    return [m_np, m_nn, m_pp, m_pn,
            outpi - vcn + 0.7, outni - vcn + 0.7,
            vcp - outpi + 0.7, vcp - outni + 0.7]


def least(currents, tilt, shift=0.0):
    return min(min(margins(i, tilt, shift)) for i in currents)


class OperatingPoint(unittest.TestCase):
    def test_common_mode_is_its_distance_from_vmid(self):
        for offset in (7e-3, -12e-3):
            status, figures, output = run_deck("operating_point", {"standin_cm": offset})
            self.assertEqual(status, 0, output)
            self.assertAlmostEqual(figures["cm_error_mv"], abs(offset) * 1e3, delta=0.01)

    def test_headroom_takes_the_worst_device_and_polarity(self):
        # the worst margin lies at +2 mA for one sign of the tilt and at -2 mA for the other
        for tilt in (40.0, -40.0):
            self.assertGreater(abs(least([2e-3], tilt) - least([-2e-3], tilt)), 0.1)
            status, figures, output = run_deck("operating_point", {"standin_tilt": tilt})
            self.assertEqual(status, 0, output)
            self.assertAlmostEqual(figures["headroom_v"], least([2e-3, -2e-3], tilt), delta=1e-4)
            self.assertAlmostEqual(figures["headroom_range_v"], least([2.5e-3, -2.5e-3], tilt), delta=1e-4)

    def test_headroom_reads_the_nmos_devices(self):
        # here the nMOS pair device of the half that carries -2 mA is the worst
        tilt, shift = 40.0, 0.55
        worst = [margins(i, tilt, shift) for i in (2e-3, -2e-3)]
        self.assertEqual(np.argmin(worst[1]), 0)
        self.assertLess(min(worst[1]), min(worst[0]) - 0.05)
        status, figures, output = run_deck("operating_point", {"standin_tilt": tilt, "standin_n_shift": shift})
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["headroom_v"], min(worst[1]), delta=1e-4)

    def test_full_scale_is_found_on_the_channel(self):
        # an even-order term moves the inputs for +-2 mA away from +-0.8 V, which
        # would move the margins by about 15 mV at this tilt
        tilt, square = 80.0, 0.3e-3
        status, figures, output = run_deck("operating_point", {"standin_tilt": tilt, "standin_square": square})
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["headroom_v"], least([2e-3, -2e-3], tilt), delta=1e-4)
        one_volt = [2.5e-3 + square, -2.5e-3 + square]
        self.assertAlmostEqual(figures["headroom_range_v"], least(one_volt, tilt), delta=1e-4)

    def test_failed_operating_point_prints_no_figure(self):
        status, figures, output = run_deck("operating_point", {"standin_unsolvable": 1})
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_current_out_of_reach_prints_no_headroom(self):
        status, figures, output = run_deck("operating_point", {"standin_limit_pos": 1.5e-3})
        self.assertNotEqual(status, 0)
        self.assertNotIn("headroom_v", figures)
        self.assertNotIn("headroom_range_v", figures)


class Overload(unittest.TestCase):
    def test_worst_rail_in_both_orders(self):
        for positive, negative in ((2.9e-3, 2.6e-3), (2.5e-3, 2.7e-3)):
            status, figures, output = run_deck("overload", {"standin_limit_pos": positive,
                                                            "standin_limit_neg": negative})
            self.assertEqual(status, 0, output)
            self.assertAlmostEqual(figures["worst_ma"], max(positive, negative) * 1e3, delta=1e-3)

    def test_discharged_electrode_is_judged(self):
        # with 100 uS across the leads, the 0.2 V of a charged electrode costs 18 uA
        conductance, limit = 100e-6, 2.9e-3
        status, figures, output = run_deck("overload", {"standin_limit_pos": limit, "standin_limit_neg": 2.0e-3,
                                                        "standin_output_g": conductance})
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["worst_ma"], limit / (1 + conductance * 1e3) * 1e3, delta=1e-3)

    def test_failed_operating_point_prints_no_figure(self):
        status, figures, output = run_deck("overload", {"standin_unsolvable": 1})
        self.assertNotEqual(status, 0)
        self.assertNotIn("worst_ma", figures)


def step_peak(limit, kick, tau):
    """Peak electrode current when the source steps to limit plus kick * 2.5 V decaying with tau.

    The two 100 pF leads in series across the 1 k make a 50 ns low-pass, and the
    10 ns ramp of the step leaves (tau / 10 ns)(1 - exp(-10 ns / tau)) of the kick.
    """
    lead = 1e3 * 50e-12
    extra = kick * VDD / 2 * (tau / 10e-9) * (1 - math.exp(-10e-9 / tau))
    t = np.linspace(0, 2e-6, 200001)
    electrode = (limit * (1 - np.exp(-t / lead))
                 + extra * tau / (tau - lead) * (np.exp(-t / tau) - np.exp(-t / lead)))
    return float(electrode.max())


class OverloadStep(unittest.TestCase):
    def test_peak_of_the_worse_rail_in_both_orders(self):
        tau, limit = 300e-9, 2.8e-3
        for rising, falling in ((0.4e-3, 0.2e-3), (0.2e-3, 0.4e-3)):
            status, figures, output = run_deck("overload_step", {
                "standin_limit_pos": limit, "standin_limit_neg": limit, "standin_kick_tau": tau,
                "standin_kick_pos": rising, "standin_kick_neg": falling})
            self.assertEqual(status, 0, output)
            expected = step_peak(limit, max(rising, falling), tau) * 1e3
            self.assertAlmostEqual(figures["peak_ma"], expected, delta=0.02 * expected)
            self.assertGreater(figures["peak_ma"], step_peak(limit, min(rising, falling), tau) * 1e3 + 0.1)

    def test_unsettled_run_prints_no_figure(self):
        status, figures, output = run_deck("overload_step", {"standin_kick_tau": 3e-6, "standin_kick_pos": 0.4e-3,
                                                             "standin_kick_neg": 0.4e-3})
        self.assertNotEqual(status, 0)
        self.assertNotIn("peak_ma", figures)
        self.assertIn("had not settled", output)


class NoDvdd(unittest.TestCase):
    def test_current_and_levels_of_every_start(self):
        awake, shorted = 40.0, 1.5
        for pd in (0, 1):
            for short in (0, 1):
                for trim_state in (0, 1):
                    status, figures, output = run_deck("no_dvdd", {
                        "pd_latch": pd, "short_latch": short, "trim_latch": trim_state,
                        "standin_awake_ua": awake, "standin_shorted_ua": shorted})
                    self.assertEqual(status, 0, output)
                    expected = (1 - pd) * trim_state * (shorted if short else awake)
                    self.assertAlmostEqual(figures["electrode_ua"], expected, delta=0.01)
                    self.assertAlmostEqual(figures["pdh_v"], pd * VDD, delta=1e-3)
                    self.assertAlmostEqual(figures["shh_v"], short * VDD, delta=1e-3)

    def test_window_starts_at_ten_microseconds(self):
        # the PD latch falls asleep at 5 us in one run and at 15 us in the other
        awake_start = {"pd_latch": 0, "short_latch": 0, "trim_latch": 1, "standin_awake_ua": 40}
        status, figures, output = run_deck("no_dvdd", dict(awake_start, standin_pd_release=5e-6))
        self.assertEqual(status, 0, output)
        self.assertLess(figures["electrode_ua"], 0.1)
        status, figures, output = run_deck("no_dvdd", dict(awake_start, standin_pd_release=15e-6))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["electrode_ua"], 40, delta=0.01)

    def test_start_that_does_not_hold_prints_no_figure(self):
        # a source on the PD latch overrides the state that .ic gives it
        extra = "Vforce xdut.xcore.xbias.lb 0 {vdd}\n"
        status, figures, output = run_deck("no_dvdd", {"pd_latch": 0}, extra=extra)
        self.assertNotEqual(status, 0)
        self.assertNotIn("electrode_ua", figures)


class PairHelpers(unittest.TestCase):
    def test_amplitude_is_the_larger_input_in_both_orders(self):
        self.assertEqual(full_scale.amplitude(0.80, -0.93), 0.93)
        self.assertEqual(full_scale.amplitude(0.93, -0.80), 0.93)

    def test_bias_scale_follows_the_header(self):
        with tempfile.TemporaryDirectory() as folder:
            env = {"HEADER": os.path.join(folder, "header.spice"), "DIR": folder}
            os.environ.pop("SIGNOFF_IBIAS_SCALE", None)
            self.assertIs(pair.with_bias(env), env)
            os.environ["SIGNOFF_IBIAS_SCALE"] = "1.05"
            try:
                biased = pair.with_bias(env)
                with open(biased["HEADER"]) as handle:
                    lines = handle.read().splitlines()
                self.assertEqual(lines, [f".include {env['HEADER']}", ".param ibias_scale = 1.05"])
                os.environ["SIGNOFF_IBIAS_SCALE"] = "five percent"
                with self.assertRaises(trim.BenchError):
                    pair.with_bias(env)
            finally:
                os.environ.pop("SIGNOFF_IBIAS_SCALE", None)

    def test_full_scale_search_finds_both_inputs_on_the_stand_in(self):
        gain, square = 2.5e-3, 0.3e-3
        with tempfile.TemporaryDirectory() as folder:
            env = {"DIR": folder, "DVDD": "1.8"}
            includes = trim.includes
            trim.includes = lambda env: (f".param vdd = {VDD}\n.param dvdd = 1.8\n"
                                         f".include {ROOT}/benches/defaults.inc\n"
                                         f".include {ROOT}/benches/fixture.inc\n.include {STANDIN}\n"
                                         f".param standin_square = {square}\n")
            try:
                plus, minus = full_scale.inputs(env, 0, 0, 2e-3)
            finally:
                trim.includes = includes
        roots = [(-gain + sign * math.sqrt(gain**2 + 4 * square * target)) / (2 * square)
                 for sign, target in ((1, 2e-3), (1, -2e-3))]
        # the search stops within 1 uA, which is 0.4 mV of input
        self.assertAlmostEqual(plus, roots[0], delta=5e-4)
        self.assertAlmostEqual(minus, roots[1], delta=5e-4)


if __name__ == "__main__":
    unittest.main()
