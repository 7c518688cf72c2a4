"""settled.py against records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record  # noqa: E402
import settled  # noqa: E402

HEADER = ["time", "v(vin)", "v(vout)", "v(vdd)", "i(vsense)", "i(vvdd)", "i(vload)", "i(vcout)",
          "v(xdut.vhi)", "v(xdut.t1)", "v(xdut.b1)", "v(xdut.t2)", "v(xdut.b2)", "v(xdut.r0)",
          "v(xdut.r1)", "v(window)", "v(target)", "v(expect)", "v(voc)"]
VDD = 1.2
COUT = 100e-9
ILOAD = 200e-6
QUIESCENT = 20e-6
WINDOWS = [(2e-6, 7e-6), (9e-6, 14e-6)]


def level(average, current, window):
    """Output ramp at a constant net current, with the given average over the window"""
    middle = (window[0] + window[1]) / 2
    return lambda t: average + current / COUT * (t - middle)


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(HEADER) + "\n")
    for row in rows:
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    handle.close()
    return handle.name


def converter_record(levels=(1.74, 1.70), currents=(40e-6, 120e-6), vin=1.8, target=1.8, code=1,
                     expect=1, iload=ILOAD, vhi=(1.8, 1.8), fly=(0.0, 0.0), ripple=0.0,
                     source=None, stop=15e-6, step=5e-9):
    """Ratio 1 record whose output ramps at each window's net current, with the input current following

    The source settles the pin on vin unless its open-circuit voltage is given.
    """
    if source is None:
        source = vin + 1e3 * (iload + QUIESCENT)
    rows = []
    t = 0.0
    while t <= stop + step / 2:
        number = 0
        for k, (a, b) in enumerate(WINDOWS):
            if a <= t <= b:
                number = k + 1
        k = 0 if t < 8e-6 else 1
        inet = currents[k]
        start = WINDOWS[k][0]
        vout = level(levels[k], inet, WINDOWS[k])(t) + ripple * (abs((t * 1e6) % 1.0 - 0.5) - 0.25)
        iin = 1.0 * (iload + inet) + QUIESCENT
        cap = 1.0 + fly[k] * (t - start) / 5e-6
        rows.append([t, vin, vout, VDD, iin, -10e-6, iload, inet, vhi[k], cap, 0.0, cap, 0.0,
                     VDD if code & 1 else 0.0, VDD if code & 2 else 0.0, number, target, expect, source])
        t += step
    return write(rows)


class Settled(unittest.TestCase):
    def figures(self, path, bench="converter"):
        try:
            table = record.read(path, settled.COLUMNS)
            first = settled.measure_window(table, *settled.window(table, 1))
            second = settled.measure_window(table, *settled.window(table, 2))
            figures = settled.settle(first, second)
            if bench == "range":
                figures["ripple"] = settled.ripple(table, first["start"], first["end"])
            return figures
        finally:
            os.unlink(path)

    def run_script(self, path, bench="converter"):
        result = subprocess.run([sys.executable, settled.__file__, bench, path],
                                capture_output=True, text=True)
        os.unlink(path)
        return result

    def test_extrapolated_output(self):
        # 40 uA at 1.74 V and 120 uA at 1.70 V put zero net current at 1.76 V
        figures = self.figures(converter_record())
        self.assertAlmostEqual(figures["vout"], 1.76, delta=0.5e-3)
        self.assertAlmostEqual(figures["beyond_mv"], 20.0, delta=0.5)

    def test_bracketed_output_either_order(self):
        up_first = self.figures(converter_record(levels=(1.74, 1.78), currents=(40e-6, -40e-6)))
        down_first = self.figures(converter_record(levels=(1.78, 1.74), currents=(-40e-6, 40e-6)))
        self.assertAlmostEqual(up_first["vout"], 1.76, delta=0.5e-3)
        self.assertAlmostEqual(down_first["vout"], 1.76, delta=0.5e-3)
        self.assertEqual(up_first["beyond_mv"], 0.0)

    def test_efficiency_and_resistance(self):
        # 352 uW out at 1.76 V from 1.8 V x 220 uA + 1.2 V x 10 uA (408 uW)
        figures = self.figures(converter_record())
        self.assertAlmostEqual(figures["efficiency_pct"], 100 * 352 / 408, delta=0.05)
        self.assertAlmostEqual(figures["rout_ohm"], 200.0, delta=3.0)
        self.assertAlmostEqual(figures["drift_pct"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["vin_pin"], 1.8, delta=1e-6)

    def test_stored_energy_is_taken_from_the_input(self):
        # the flying capacitors gain 0.5 x 1 nF x (1.1^2 - 1) x 2 = 210 pJ in each 5 us window
        figures = self.figures(converter_record(fly=(0.1, 0.1)))
        self.assertAlmostEqual(figures["efficiency_pct"], 100 * 352 / (408 - 42), delta=0.05)

    def test_no_load_gives_quiescent_power(self):
        figures = self.figures(converter_record(iload=0.0))
        self.assertNotIn("efficiency_pct", figures)
        self.assertNotIn("rout_ohm", figures)
        # 1.8 V x 20 uA + 1.2 V x 10 uA
        self.assertAlmostEqual(figures["pq_uw"], 48.0, delta=0.1)

    def test_least_vhi_margin_either_window(self):
        first_worse = self.figures(converter_record(vhi=(1.75, 1.79)))
        second_worse = self.figures(converter_record(vhi=(1.79, 1.75)))
        self.assertAlmostEqual(first_worse["vhi_margin_mv"], -50.0, delta=0.01)
        self.assertAlmostEqual(second_worse["vhi_margin_mv"], -50.0, delta=0.01)

    def test_ripple_around_the_average(self):
        # a triangle of 4 mV peak to peak, centred on its average
        figures = self.figures(converter_record(ripple=8e-3), bench="range")
        low, high = figures["ripple"]
        self.assertAlmostEqual(low, -2e-3, delta=0.1e-3)
        self.assertAlmostEqual(high, 2e-3, delta=0.1e-3)

    def test_pin_settles_on_the_source(self):
        # ratio 1/2 with 200 ohm and 30 uA settles the pin at 3.13 V less 1 kohm x 130 uA (3.0 V)
        # and the output 40 mV below 1.5 V, although the windows sit at 3.02 and 3.05 V
        rows = []
        t = 0.0
        while t <= 15e-6:
            number = 1 if WINDOWS[0][0] <= t <= WINDOWS[0][1] else 2 if WINDOWS[1][0] <= t <= WINDOWS[1][1] else 0
            pin, vout = (3.02, 1.47) if t < 8e-6 else (3.05, 1.50)
            iout = (0.5 * pin - vout) / 200
            rows.append([t, pin, vout, VDD, 0.5 * iout + 30e-6, -10e-6, ILOAD, iout - ILOAD, 3.1,
                         1.5, 0.0, 1.5, 0.0, VDD, VDD, number, 3.0, 3, 3.13])
            t += 5e-9
        figures = self.figures(write(rows))
        self.assertAlmostEqual(figures["vin_pin"], 3.0, delta=0.2e-3)
        self.assertAlmostEqual(figures["vout"], 1.46, delta=0.2e-3)
        self.assertAlmostEqual(figures["rout_ohm"], 200.0, delta=1.0)

    def test_pin_off_target_prints_nothing(self):
        result = self.run_script(converter_record(source=1.8 + 0.22 + 0.015))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_wrong_ratio_prints_nothing(self):
        result = self.run_script(converter_record(code=2))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_far_extrapolation_prints_nothing(self):
        # zero net current 200 mV above the higher level
        result = self.run_script(converter_record(levels=(1.70, 1.65), currents=(100e-6, 125e-6)))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_efficiency_over_100_prints_nothing(self):
        # 100 uW into the flying capacitors leaves 308 uW of input for 352 uW out
        result = self.run_script(converter_record(fly=(0.2247, 0.2247)))
        self.assertEqual(result.returncode, 3)
        self.assertNotIn("=", result.stdout)

    def test_range_prints_its_figures(self):
        result = self.run_script(converter_record(), bench="range")
        self.assertEqual(result.returncode, 0)
        for name in ("vout_min", "vout_max", "efficiency_peak_pct"):
            self.assertIn(f"{name} = ", result.stdout)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, settled.__file__, "converter", "/nonexistent/record.txt"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        path = converter_record()
        with open(path) as handle:
            lines = handle.readlines()
        lines[500] = lines[500].replace("e", "x", 3)
        with open(path, "w") as handle:
            handle.writelines(lines)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)

    def test_missing_column_fails(self):
        path = converter_record()
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("i(vcout)", "i(vother)", 1))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
