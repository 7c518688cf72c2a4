"""Points and result lines of the input sweep"""

import os
import sys
import tempfile
import types
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep  # noqa: E402


def settings(**changes):
    base = dict(low=1.2, high=3.3, step=0.1, trips=[1.6, 2.4, 3.0], hysteresis=0.04, margin=0.02,
                both_ways=False)
    return types.SimpleNamespace(**(base | changes))


class Points(unittest.TestCase):
    def test_band_points_run_in_both_directions(self):
        rising, falling, shared = sweep.points(settings())
        self.assertEqual(falling, [1.58, 2.38, 2.98])
        for pin in (1.58, 2.38, 2.98):
            self.assertIn(pin, rising)
            self.assertNotIn(pin, shared)
        self.assertEqual(len(shared), 22)
        self.assertEqual(len(rising), 25)

    def test_point_on_a_rising_trip_is_shared(self):
        _, _, shared = sweep.points(settings())
        for pin in (1.6, 2.4, 3.0):
            self.assertIn(pin, shared)

    def test_other_trips_move_the_edge_points(self):
        rising, falling, shared = sweep.points(settings(trips=[1.65, 2.4, 3.0], hysteresis=0.05))
        self.assertIn(1.63, rising)
        self.assertEqual(falling[:2], [1.6, 1.62])
        self.assertNotIn(1.6, shared)

    def test_both_ways_runs_every_grid_point_twice(self):
        rising, falling, shared = sweep.points(settings(both_ways=True))
        self.assertEqual(shared, [])
        self.assertEqual(len(falling), 25)


class Lines(unittest.TestCase):
    TEXT = ("sweep typical hyst=0.04 iload=0.0002 pin=2.38 rising=1.0: vout=2.3773, vin_pin=2.3807, "
            "ratio=1, efficiency_pct=94.854\n"
            "sweep typical hyst=0.04 iload=0.0002 pin=1.6 rising=1.0: no figure\n"
            "sweep typical pin=garbled: vout=1\n"
            "Not a sign-off.\n")

    def test_figures_by_pin(self):
        lines = sweep.lines_by_pin(self.TEXT)
        self.assertEqual(sorted(lines), [1.6, 2.38])
        row = sweep.point_row(lines[2.38], "")
        self.assertEqual((row["status"], row["vout_v"], row["pin_settled_v"]), ("ok", "2.3773", "2.3807"))

    def test_point_without_figures_is_missing_with_the_post_reason(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "post.log"), "w") as handle:
                handle.write("first window\nsettled: no figures, ratio code 0 in the second window, expected 1\n")
            row = sweep.point_row(sweep.lines_by_pin(self.TEXT)[1.6], folder)
        self.assertEqual(row["status"], "missing")
        self.assertEqual(row["reason"], "ratio code 0 in the second window, expected 1")

    def test_partial_figures_are_missing(self):
        row = sweep.point_row("vout=1.8, ratio=1", "")
        self.assertEqual(row["status"], "missing")
        self.assertEqual(row["reason"], "vout=1.8, ratio=1")

    def test_no_line_is_missing(self):
        self.assertEqual(sweep.point_row("", "")["reason"], "no line from signoff for this point")


if __name__ == "__main__":
    unittest.main()
