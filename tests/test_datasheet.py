import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet  # noqa: E402

ROWS = [{"name": "glitch", "figure": "wake.glitch_ua", "max": 20, "unit": "uA", "about": "Glitch"},
        {"name": "margin", "figure": "cmfb_loop.margin_deg", "min": 50, "unit": "deg", "about": "Margin"}]


def line(row, where, value):
    return {"row": row, "where": where, "value": value}


class Worst(unittest.TestCase):
    def test_max_row_in_both_orders(self):
        for order in ((3.0, 7.0), (7.0, 3.0)):
            values = [line("glitch", f"tt sample {k}", str(v)) for k, v in enumerate(order, 1)]
            self.assertEqual(datasheet.worst_by_corner(values, ROWS), {"glitch": {"tt": 7.0}})

    def test_min_row_in_both_orders(self):
        for order in ((61.0, 55.0), (55.0, 61.0)):
            values = [line("margin", f"ss sample {k}", str(v)) for k, v in enumerate(order, 1)]
            self.assertEqual(datasheet.worst_by_corner(values, ROWS), {"margin": {"ss": 55.0}})

    def test_corners_kept_apart(self):
        values = [line("glitch", "tt", "3"), line("glitch", "ff", "9")]
        self.assertEqual(datasheet.worst_by_corner(values, ROWS), {"glitch": {"tt": 3.0, "ff": 9.0}})

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst_by_corner([line("glitch", "tt", "3.x")], ROWS)


class Results(unittest.TestCase):
    def test_worst_and_place_in_both_orders(self):
        for order in (("tt", 3.0, "ss sample 2", 9.0), ("ss sample 2", 9.0, "tt", 3.0)):
            values = [line("glitch", order[0], str(order[1])), line("glitch", order[2], str(order[3])),
                      line("margin", "ff", "61"), line("margin", "sf ibias_scale=1.05", "48")]
            self.assertEqual(datasheet.worst_with_place(values, ROWS),
                             {"glitch": (9.0, "ss sample 2"), "margin": (48.0, "sf ibias_scale=1.05")})

    def test_pending_rows(self):
        text = "# comment\n\nstim:spec:glitch  9 uA\nstim_core:spec:core  3%\ncore-layout  not drawn\nstim:faults:x  y\n"
        self.assertEqual(datasheet.pending_rows(text), {"glitch", "core"})

    def test_status_of_each_row(self):
        rows = ROWS + [{"name": "knee", "figure": "linearity.knee", "min": 0.9, "about": "Knee"},
                       {"name": "spread", "figure": "trim.untrimmed_ua", "unit": "uA", "stretch": True, "about": "Spread"}]
        worst = {"glitch": (25.0, "fs"), "margin": (55.0, "ss"), "spread": (20.0, "tt sample 3")}
        table = "\n".join(datasheet.results(rows, worst, {"glitch", "knee"}))
        self.assertIn("| glitch | ≤ 20 uA | 25 uA | fs |", table)
        self.assertIn("missed, pending |", table.splitlines()[2])
        self.assertTrue(table.splitlines()[3].endswith("| met |"))
        self.assertIn("| knee | ≥ 0.9  | no figure |", table)
        self.assertTrue(table.splitlines()[5].endswith("| reported |"))

    def test_missed_row_not_pending_is_plain_missed(self):
        table = datasheet.results(ROWS[:1], {"glitch": (25.0, "fs")}, set())
        self.assertTrue(table[2].endswith("| missed |"))


class Text(unittest.TestCase):
    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text(ROWS[0]), "≤ 20")
        self.assertEqual(datasheet.limit_text(ROWS[1]), "≥ 50")

    def test_missing_markers_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.replace("no markers here", "ELECTRICAL", ["| a |"])

    def test_replace_keeps_the_rest(self):
        start = "<!-- GENERATED X: tools/datasheet.py writes this table from a whole signoff run -->"
        text = f"before\n{start}\nold\n<!-- END X -->\nafter\n"
        self.assertEqual(datasheet.replace(text, "X", ["new"]), f"before\n{start}\nnew\n<!-- END X -->\nafter\n")

    def test_channel_inputs(self):
        log = "# trim code 0\n# inputs for +2 mA and -2 mA: 0.7987 V, -0.8123 V; pair driven at +-0.8123 V\n"
        self.assertEqual(datasheet.channel_inputs(log), (0.7987, -0.8123))

    def test_channel_inputs_missing_garbled_or_swapped_fail(self):
        for log in ("", "# inputs for +2 mA and -2 mA: 0.79x V, -0.81 V\n",
                    "# inputs for +2 mA and -2 mA: -0.81 V, 0.79 V\n",
                    "# inputs for +2 mA and -2 mA: 0.79 V, -0.81 V\n# inputs for +2 mA and -2 mA: 0.79 V, -0.81 V\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.channel_inputs(log)

    def test_model_log_missing_figure_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.model_figures("transfer_ma_per_v = 2.5\noffset_ua = 0\n")


if __name__ == "__main__":
    unittest.main()
