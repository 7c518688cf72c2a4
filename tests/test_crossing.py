"""crossing.py against records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossing  # noqa: E402
import record  # noqa: E402

HEADER = ["time", "v(vin)", "v(vout)", "v(xdut.vhi)", "v(vdd)", "v(xdut.r0)", "v(xdut.r1)",
          "v(stage)", "v(expect)", "v(busy)"]
VDD = 1.2
STEP = 10e-9
WOKEN = 2e-6
STEPPED = 5e-6


def write(codes, old=2, new=3, vin=None, vout=None, vhi=None, stop=20e-6):
    """Record whose ratio code follows codes, a list of (from time, code)"""
    vin = vin or (lambda t: 2.98)
    vout = vout or (lambda t: 1.95)
    vhi = vhi or (lambda t: max(vin(t), vout(t)))
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(HEADER) + "\n")
    i = 0
    while i * STEP <= stop:
        t = i * STEP
        code = [c for start, c in codes if start <= t][-1]
        stage = 0 if t < WOKEN else 1 if t < STEPPED else 2
        row = [t, vin(t), vout(t), vhi(t), VDD, VDD if code & 1 else 0.0,
               VDD if code & 2 else 0.0, stage, old if t < STEPPED else new,
               max(0.0, (t - STEPPED) * 1e6) if code == new else 0.0]
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        i += 1
    handle.close()
    return handle.name


class Crossing(unittest.TestCase):
    def measure(self, path):
        try:
            return crossing.measure(record.read(path, crossing.COLUMNS))
        finally:
            os.unlink(path)

    def run_script(self, path):
        result = subprocess.run([sys.executable, crossing.__file__, path], capture_output=True, text=True)
        os.unlink(path)
        return result

    def test_one_change(self):
        figures = self.measure(write([(0, 2), (8e-6, 3)]))
        self.assertEqual(figures["changes"], 1)

    def test_bit_skew_is_not_a_change(self):
        # 1 to 2/3 passes through 3/2 for 20 ns while the two bits move
        figures = self.measure(write([(0, 1), (8e-6, 0), (8.02e-6, 2)], old=1, new=2))
        self.assertEqual(figures["changes"], 1)

    def test_chatter_counts_every_change(self):
        figures = self.measure(write([(0, 2), (8e-6, 3), (10e-6, 2), (12e-6, 3)]))
        self.assertEqual(figures["changes"], 3)

    def test_pin_extremes_after_the_step_only(self):
        # a 3.4 V start transient before the step, 3.25 V peak at 9 us and 2.90 V dip at 12 us
        def vin(t):
            if t < 1e-6:
                return 3.4
            if abs(t - 9e-6) < 5e-9:
                return 3.25
            if abs(t - 12e-6) < 5e-9:
                return 2.90
            return 2.98

        figures = self.measure(write([(0, 2), (8e-6, 3)], vin=vin))
        self.assertAlmostEqual(figures["vin_peak"], 3.25, delta=1e-6)
        self.assertAlmostEqual(figures["vin_min"], 2.90, delta=1e-6)
        self.assertAlmostEqual(figures["vhi_peak"], 3.25, delta=1e-6)

    def test_output_extremes_either_order(self):
        # a 1.2 V preset before the step is not counted
        def dip_then_peak(t):
            if t < 3e-6:
                return 1.2
            return 1.40 if abs(t - 6e-6) < 5e-9 else 2.45 if abs(t - 15e-6) < 5e-9 else 1.9

        def peak_then_dip(t):
            if t < 3e-6:
                return 1.2
            return 2.45 if abs(t - 6e-6) < 5e-9 else 1.40 if abs(t - 15e-6) < 5e-9 else 1.9

        for shape in (dip_then_peak, peak_then_dip):
            figures = self.measure(write([(0, 2), (8e-6, 3)], vout=shape))
            self.assertAlmostEqual(figures["vout_min"], 1.40, delta=1e-6)
            self.assertAlmostEqual(figures["vout_max"], 2.45, delta=1e-6)

    def test_rail_margin_after_the_step_only(self):
        # VHI 120 mV under the pin before the step, 40 mV under it at 9 us, 25 mV under the output at 14 us
        def vin(t):
            return 2.98

        def vout(t):
            return 3.1 if abs(t - 14e-6) < 5e-9 else 1.95

        def vhi(t):
            if abs(t - 4e-6) < 5e-9:
                return 2.86
            if abs(t - 9e-6) < 5e-9:
                return 2.94
            if abs(t - 14e-6) < 5e-9:
                return 3.075
            return max(vin(t), vout(t)) + 0.01

        figures = self.measure(write([(0, 2), (8e-6, 3)], vin=vin, vout=vout, vhi=vhi))
        self.assertAlmostEqual(figures["vhi_margin_mv"], -40.0, delta=1e-3)

    def test_rail_margin_worst_in_either_order(self):
        for early, late in ((0.03, 0.06), (0.06, 0.03)):
            def vhi(t, early=early, late=late):
                if abs(t - 7e-6) < 5e-9:
                    return 2.98 - early
                if abs(t - 16e-6) < 5e-9:
                    return 2.98 - late
                return 2.98

            figures = self.measure(write([(0, 2), (8e-6, 3)], vhi=vhi))
            self.assertAlmostEqual(figures["vhi_margin_mv"], -60.0, delta=1e-3)

    def test_switching_time_is_the_last_count(self):
        figures = self.measure(write([(0, 2), (8e-6, 3)], stop=20e-6))
        self.assertAlmostEqual(figures["switching_us"], 15.0, delta=1e-3)

    def test_wrong_final_ratio_prints_nothing(self):
        result = self.run_script(write([(0, 2), (8e-6, 1)]))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_wrong_start_ratio_prints_nothing(self):
        result = self.run_script(write([(0, 1), (8e-6, 3)]))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_script_prints_the_figures(self):
        result = self.run_script(write([(0, 2), (8e-6, 3)]))
        self.assertEqual(result.returncode, 0)
        self.assertIn("changes = 1", result.stdout)
        self.assertIn("vin_peak = 2.98", result.stdout)
        self.assertIn("vhi_margin_mv = 0", result.stdout)

    def test_repeated_time_point_is_read(self):
        path = write([(0, 2), (8e-6, 3)])
        with open(path) as handle:
            lines = handle.readlines()
        lines.insert(900, lines[900])
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assertEqual(self.measure(path)["changes"], 1)

    def test_time_going_back_fails(self):
        path = write([(0, 2), (8e-6, 3)])
        with open(path) as handle:
            lines = handle.readlines()
        lines[900], lines[901] = lines[901], lines[900]
        with open(path, "w") as handle:
            handle.writelines(lines)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, crossing.__file__, "/nonexistent/record.txt"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)

    def test_garbled_file_fails(self):
        path = write([(0, 2), (8e-6, 3)])
        with open(path) as handle:
            lines = handle.readlines()
        lines[300] = lines[300].replace(" ", " x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main()
