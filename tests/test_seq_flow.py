import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_flow  # noqa: E402

FINISH = {
    "finish__timing__setup__tns": 0,
    "finish__timing__setup__ws": 797.151,
    "finish__timing__hold__ws": 0.158132,
}
ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 10,
    "detailedroute__route__drc_errors": 3,
}


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name
        self.logs = os.path.join(self.work, "logs", "sky130hd", "stim_seq", "base")
        os.makedirs(self.logs)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        with open(os.path.join(self.logs, name), "w") as handle:
            handle.write(text)

    def test_known_reports(self):
        self.write("6_report.json", json.dumps(FINISH))
        self.write("5_2_route.json", json.dumps(ROUTE))
        results = seq_flow.figures(self.work)
        self.assertEqual(results["setup_slack_ns"], 797.151)
        self.assertEqual(results["hold_slack_ns"], 0.158132)
        self.assertEqual(results["route_violations"], 3)

    def test_missing_report(self):
        self.write("5_2_route.json", json.dumps(ROUTE))
        with self.assertRaises(seq_flow.FlowError):
            seq_flow.figures(self.work)

    def test_garbled_report(self):
        self.write("6_report.json", json.dumps(FINISH)[:40])
        self.write("5_2_route.json", json.dumps(ROUTE))
        with self.assertRaises(seq_flow.FlowError):
            seq_flow.figures(self.work)

    def test_missing_figure(self):
        self.write("6_report.json", json.dumps({"finish__timing__setup__ws": 1.0}))
        self.write("5_2_route.json", json.dumps(ROUTE))
        with self.assertRaises(seq_flow.FlowError):
            seq_flow.figures(self.work)

    def test_figure_not_a_number(self):
        self.write("6_report.json", json.dumps(FINISH))
        self.write("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": "ERR"}))
        with self.assertRaises(seq_flow.FlowError):
            seq_flow.figures(self.work)


if __name__ == "__main__":
    unittest.main()
