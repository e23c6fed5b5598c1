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
