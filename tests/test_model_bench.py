"""model_bench.py fits against known answers"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from model_bench import FitError  # noqa: E402

VDD = 1.2
ILOAD = 200e-6


def window(vin, rout, inet, quiescent=20e-6, idd=10e-6, ratio=1.0, code=1, vhi=None):
    """Averages of one window of a converter with output resistance rout"""
    iconv = ILOAD + inet
    vout = ratio * vin - rout * iconv
    iin = ratio * iconv + quiescent
    return {
        "vout": vout, "vin": vin, "voc": vin + 1e3 * iin, "iin": iin, "target": vin,
        "expect": code, "codes": {code}, "inet": inet, "iload": ILOAD,
        "p_in": vin * iin + VDD * idd, "p_load": vout * ILOAD, "margin": 0.0,
        "p_vdd": VDD * idd, "vhi_mean": vhi if vhi is not None else max(vin, vout),
    }


class ConverterFit(unittest.TestCase):
    def test_ratio_one(self):
        print("fit: ratio 1, 25 ohm, 20 uA on the input, 10 uA on VDD")
        fit = model_bench.fit_converter(window(1.8, 25.0, -10e-6), window(1.8, 25.0, 50e-6), 1.0, VDD)
        self.assertAlmostEqual(fit["rout"], 25.0, places=6)
        self.assertAlmostEqual(fit["vout"], 1.8 - 25.0 * ILOAD, places=9)
        self.assertAlmostEqual(fit["idd"], 10e-6, places=12)
        self.assertAlmostEqual(fit["csw"], 20e-6 * 1.8 / (1e6 * 1.8 ** 2), places=16)

    def test_ratio_three_halves_in_both_orders(self):
        print("fit: ratio 3/2, 520 ohm, windows in both orders")
        low = window(1.3, 520.0, 80e-6, ratio=1.5, code=0)
        high = window(1.3, 520.0, -5e-6, ratio=1.5, code=0)
        for first, second in ((low, high), (high, low)):
            fit = model_bench.fit_converter(dict(first), dict(second), 1.5, VDD)
            self.assertAlmostEqual(fit["rout"], 520.0, places=5)
            self.assertAlmostEqual(fit["vout"], 1.95 - 520.0 * ILOAD, places=9)

    def test_rail_scales_switched_capacitance(self):
        print("fit: the switched capacitance falls with the square of VHI")
        low = model_bench.fit_converter(window(1.8, 25.0, -10e-6, vhi=1.8), window(1.8, 25.0, 50e-6, vhi=1.8), 1.0, VDD)
        high = model_bench.fit_converter(window(1.8, 25.0, -10e-6, vhi=3.6), window(1.8, 25.0, 50e-6, vhi=3.6), 1.0, VDD)
        self.assertAlmostEqual(low["csw"] / high["csw"], 4.0, places=9)

    def test_equal_currents_fail(self):
        print("fit: equal currents in both windows must fail")
        with self.assertRaises(Exception):
            model_bench.fit_converter(window(1.8, 25.0, 10e-6), window(1.8, 25.0, 10e-6), 1.0, VDD)

    def test_negative_resistance_fails(self):
        print("fit: an output that rises with its current must fail")
        first, second = window(1.8, 25.0, -10e-6), window(1.8, 25.0, 50e-6)
        first["vout"], second["vout"] = second["vout"], first["vout"]
        with self.assertRaises(FitError):
            model_bench.fit_converter(first, second, 1.0, VDD)


class TripAndWakeFit(unittest.TestCase):
    LOG = "\n".join([
        "rise_1v6            =  1.599000e+00 at=  1.1e-03",
        "rise_2v4            =  2.398000e+00 at=  1.5e-03",
        "rise_3v0            =  3.001000e+00 at=  1.8e-03",
        "fall_1v6            =  1.558000e+00 at=  3.6e-03",
        "fall_2v4            =  2.357000e+00 at=  3.2e-03",
        "fall_3v0            =  2.960000e+00 at=  2.9e-03",
    ])

    def test_trips(self):
        print("fit: trips and hysteresis from a trip log")
        trips = model_bench.fit_trips(self.LOG)
        self.assertAlmostEqual(trips[1][0], 1.599)
        self.assertAlmostEqual(trips[2][1], 0.041)
        self.assertAlmostEqual(trips[3][1], 0.041)

    def test_swapped_edges_fail(self):
        print("fit: a falling edge above its rising edge must fail")
        log = self.LOG.replace("1.599000e+00", "1.500000e+00")
        with self.assertRaises(FitError):
            model_bench.fit_trips(log)

    def test_failed_measure_fails(self):
        print("fit: a failed measure must fail")
        log = self.LOG.replace("rise_2v4            =  2.398000e+00", "rise_2v4 = failed")
        with self.assertRaises(FitError):
            model_bench.fit_trips(log)

    def test_drive_from_worse_placement(self):
        print("fit: driver delay from the worse EN placement, in both orders")
        drive, check = model_bench.fit_drive([2.0318, 3.0217], [2.006, 2.996])
        self.assertAlmostEqual(drive, 25.7, places=6)
        self.assertAlmostEqual(check, 0.1, places=6)
        drive, check = model_bench.fit_drive([3.0217, 2.0318], [2.996, 2.006])
        self.assertAlmostEqual(drive, 25.7, places=6)

    def test_negative_drive_fails(self):
        print("fit: a model slower than the transistors must fail")
        with self.assertRaises(FitError):
            model_bench.fit_drive([2.0, 3.0], [2.006, 3.006])

    def test_garbled_lines_are_ignored_and_then_missing(self):
        print("fit: a log with no parsable figure must fail")
        with self.assertRaises(FitError):
            model_bench.needed(model_bench.figures_in("wake1 = \nwake2 = 3..0\n"), ["wake1", "wake2"], "log")


if __name__ == "__main__":
    unittest.main()
