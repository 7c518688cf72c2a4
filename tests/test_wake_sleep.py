"""wake_sleep.py against records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record  # noqa: E402
import wake_sleep  # noqa: E402

HEADER = ["time", "v(vin)", "v(vout)", "v(vdd)", "v(en)", "v(xdut.vhi)", "v(xdut.r0)", "v(xdut.r1)",
          "v(voc)", "v(closed)"]
VDD = 1.2
STEP = 10e-9
SLEEP = 10e-6
WAKE = 40.005e-6
STOP = 62e-6


def timing_file(rising=1, trip=2.4, code=1, held=0, right=-1):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(f"sleep_time = {SLEEP}\nwake_time = {WAKE}\ntrip_level = {trip}\n"
                 f"rising = {rising}\ncode_before = {code}\nsource_held = {held}\nright_code = {right}\n")
    handle.close()
    return handle.name


def write(codes, switched=44.5e-6, vin=None, vout=None, vhi=None, voc=2.6, closed=None):
    """Record whose ratio code follows codes, a list of (from time, code)"""
    vin = vin or (lambda t: 2.38 if t < SLEEP else 2.6)
    vout = vout or (lambda t: 2.37)
    vhi = vhi or (lambda t: max(vin(t), vout(t)))
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(HEADER) + "\n")
    i = 0
    while i * STEP <= STOP:
        t = i * STEP
        code = [c for start, c in codes if start <= t][-1]
        en = VDD if t < SLEEP or t > WAKE + 2e-9 else 0.0
        shut = closed(t) if closed else 1.0 if t < SLEEP or t >= switched else 0.0
        row = [t, vin(t), vout(t), VDD, en, vhi(t), VDD if code & 1 else 0.0, VDD if code & 2 else 0.0,
               voc, shut]
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        i += 1
    handle.close()
    return handle.name


def phases(t):
    """Switches closed before the sleep and for a phase every half period from 44.5 us"""
    return 1.0 if t < SLEEP or (t >= 44.5e-6 and (t - 44.5e-6) % 0.5e-6 < 0.46e-6) else 0.0


class WakeSleep(unittest.TestCase):
    def measure(self, path, timing=None):
        timing = timing or timing_file()
        try:
            return wake_sleep.measure(record.read(path, wake_sleep.COLUMNS), wake_sleep.read_timing(timing))
        finally:
            os.unlink(path)
            os.unlink(timing)

    def test_wake_time_and_ratio(self):
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)]))
        self.assertAlmostEqual(figures["wake_us"], 4.5 - 0.006, delta=0.02)
        self.assertEqual(figures["changes"], 0)

    def test_one_change_and_a_late_one(self):
        # a change inside the 20 us window counts, one after it does not
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1), (50e-6, 2), (61e-6, 1)]))
        self.assertEqual(figures["changes"], 1)

    def test_changes_in_both_orders(self):
        up = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 0), (48e-6, 1), (52e-6, 0)]))
        down = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1), (48e-6, 0), (52e-6, 1)]))
        self.assertEqual(up["changes"], 2)
        self.assertEqual(down["changes"], 2)

    def test_pin_peak_after_the_wake_only(self):
        # a higher pin before the wake is not the figure
        pin = lambda t: 3.5 if t < 5e-6 else 2.6 if t < 50e-6 else 3.1
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)], vin=pin))
        self.assertAlmostEqual(figures["vin_peak"], 3.1, places=6)

    def test_output_extremes_from_the_sleep(self):
        out = lambda t: 1.0 if t < 5e-6 else 2.3 if t < 30e-6 else 2.55 if t < 31e-6 else 2.37
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)], vout=out))
        self.assertAlmostEqual(figures["vout_min"], 2.3, places=6)
        self.assertAlmostEqual(figures["vout_max"], 2.55, places=6)

    def test_rail_margin_sign(self):
        # VHI 60 mV under VOUT after the first switching gives -60 mV
        out = lambda t: 2.7 if t > 50e-6 else 2.37
        rail = lambda t: 2.64 if t > 50e-6 else 2.6
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)], vout=out, vhi=rail))
        self.assertAlmostEqual(figures["vhi_margin_mv"], -60.0, delta=0.01)

    def test_wrong_ratio_before_sleep(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.measure(write([(0, 2), (SLEEP, 0), (44.5e-6, 1)]))

    def test_pin_below_a_rising_trip(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)], vin=lambda t: 2.39, voc=2.39))

    def test_pin_not_at_the_source(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)], voc=2.7))

    def test_falling_source(self):
        pin = lambda t: 2.375 if t < SLEEP else 2.30
        figures = self.measure(write([(0, 2), (SLEEP, 0), (44.5e-6, 2)], vin=pin, voc=2.30),
                               timing_file(rising=0, trip=2.36, code=2))
        self.assertEqual(figures["changes"], 0)
        with self.assertRaises(wake_sleep.WrongPoint):
            self.measure(write([(0, 2), (SLEEP, 0), (44.5e-6, 2)], vin=lambda t: 2.40, voc=2.40),
                         timing_file(rising=0, trip=2.36, code=2))

    def held(self, codes, pin_before=1.30, voc=1.615, held=1.615):
        """Figures of a wake at a held source of 1.615 V, 3/2 before the sleep"""
        pin = lambda t: pin_before if t < SLEEP else voc
        return self.measure(write(codes, vin=pin, vout=lambda t: 1.846, voc=voc, closed=phases),
                            timing_file(trip=1.6, code=0, held=held, right=0))

    def test_right_ratio_first(self):
        figures = self.held([(0, 0), (SLEEP, 0)])
        self.assertAlmostEqual(figures["right_ratio_us"], 44.5 - 40.005, delta=0.02)

    def test_right_ratio_after_a_wrong_one(self):
        # ratio 1 from the first edge, 3/2 from 50 us: the figure is the first 3/2 edge
        figures = self.held([(0, 0), (SLEEP, 0), (44.4e-6, 1), (49.98e-6, 0)])
        self.assertAlmostEqual(figures["right_ratio_us"], 50.0 - 40.005, delta=0.02)
        self.assertAlmostEqual(figures["wake_us"], 44.5 - 40.005, delta=0.02)

    def test_wrong_ratio_after_a_right_one(self):
        figures = self.held([(0, 0), (SLEEP, 0), (44.4e-6, 0), (49.98e-6, 1)])
        self.assertAlmostEqual(figures["right_ratio_us"], 44.5 - 40.005, delta=0.02)

    def test_never_right(self):
        figures = self.held([(0, 0), (SLEEP, 0), (44.4e-6, 1)])
        self.assertIsNone(figures["right_ratio_us"])

    def test_unheld_source_has_no_right_ratio(self):
        figures = self.measure(write([(0, 1), (SLEEP, 0), (44.5e-6, 1)]))
        self.assertIsNone(figures["right_ratio_us"])

    def test_fallen_source_right_ratio(self):
        # the source falls from 2.46 to 2.30 V in sleep: 2/3 first, ratio 1 from 50 us
        pin = lambda t: 2.375 if t < SLEEP else 2.30
        figures = self.measure(write([(0, 2), (SLEEP, 0), (44.4e-6, 2), (49.98e-6, 1)], vin=pin, voc=2.30,
                                     closed=phases),
                               timing_file(rising=0, trip=2.36, code=2, right=1))
        self.assertAlmostEqual(figures["right_ratio_us"], 50.0 - 40.005, delta=0.02)

    def test_held_source_off_its_level(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.held([(0, 0), (SLEEP, 0)], voc=1.625)

    def test_pin_not_loaded_below_the_falling_trip(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.held([(0, 0), (SLEEP, 0)], pin_before=1.57)

    def test_never_switches(self):
        with self.assertRaises(wake_sleep.WrongPoint):
            self.measure(write([(0, 1), (SLEEP, 0)], switched=1.0))

    def test_garbled_inputs_fail(self):
        path = write([(0, 1), (SLEEP, 0), (44.5e-6, 1)])
        bad = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        bad.write("sleep_time = 1e-5\nwake_time = soon\n")
        bad.close()
        result = subprocess.run([sys.executable, wake_sleep.__file__, path, bad.name],
                                capture_output=True, text=True)
        os.unlink(bad.name)
        self.assertEqual(result.returncode, 1)
        missing = subprocess.run([sys.executable, wake_sleep.__file__, path, "/nonexistent/timing.txt"],
                                 capture_output=True, text=True)
        os.unlink(path)
        self.assertEqual(missing.returncode, 1)
        self.assertNotIn("wake_us", missing.stdout)

    def test_record_too_short(self):
        short = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        short.write(" ".join(HEADER) + "\n")
        for i in range(5):
            short.write(" ".join([f"{i * 1e-6:.3e}"] + ["1.0"] * (len(HEADER) - 1)) + "\n")
        short.close()
        with self.assertRaises(record.RecordError):
            self.measure(short.name)


if __name__ == "__main__":
    unittest.main()
