"""stress.py against terminal records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record  # noqa: E402
import stress  # noqa: E402

NETS = ["vin", "vout", "vhi", "t1", "b1", "t2", "b2"] + [f"g{k}" for k in range(1, 12)] + ["gb5"]
HEADER = ["time", "v(vin)", "v(vout)", "v(xdut.vhi)", "v(xdut.t1)", "v(xdut.b1)", "v(xdut.t2)",
          "v(xdut.b2)"] + [f"v(xdut.g{k})" for k in range(1, 12)] + ["v(xdut.xcore.gb5)", "v(stage)"]
WAKE = 10

# ratio 1/2 at a 3 V input with S5 open, every device within 3 V
QUIET = {"vin": 3.0, "vout": 1.5, "vhi": 3.0, "t1": 3.0, "b1": 1.5, "t2": 3.0, "b2": 1.5,
         "g1": 0.0, "g2": 0.0, "g3": 3.0, "g4": 3.0, "g5": 1.5, "g6": 0.0, "g7": 0.0,
         "g8": 0.0, "g9": 0.0, "g10": 3.0, "g11": 3.0, "gb5": 2.5}


def write(events, samples=200, step=10e-9):
    """Record of the quiet state with events: sample index to {net: volts}"""
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(HEADER) + "\n")
    for i in range(samples):
        nets = dict(QUIET, **events.get(i, {}))
        stage = 1.0 if i >= WAKE else 0.0
        handle.write(" ".join(f"{value:.6e}" for value in [i * step] + [nets[n] for n in NETS] + [stage]) + "\n")
    handle.close()
    return handle.name


class Stress(unittest.TestCase):
    def worst(self, path):
        try:
            return stress.worst(record.read(path, stress.COLUMNS))
        finally:
            os.unlink(path)

    def test_quiet_state(self):
        # S1 gate at 0 V with its source and body at 3 V
        volts, device, pair, time = self.worst(write({}))
        self.assertAlmostEqual(volts, 3.0, delta=1e-6)

    def test_shifter_gate_over_its_source(self):
        # GB kicked to 3.2 V over B1 at sample 50, across M1 gate to source and M2 drain to source
        volts, device, pair, time = self.worst(write({50: {"gb5": 4.7}}))
        self.assertAlmostEqual(volts, 3.2, delta=1e-6)
        self.assertIn(device, ("M1", "M2"))
        self.assertAlmostEqual(time, 50 * 10e-9, delta=1e-12)

    def test_drain_below_source_counts(self):
        # T1 pulled to -0.5 V under a 3 V input puts 3.5 V across S1 drain to source
        volts, device, pair, time = self.worst(write({80: {"t1": -0.5, "g1": 1.25, "g3": 1.25}}))
        self.assertAlmostEqual(volts, 3.5, delta=1e-6)
        self.assertEqual((device, pair), ("S1", "drain to source"))

    def test_gate_to_body_of_a_grounded_switch(self):
        # S9 gate at 3.4 V, source and body on VSS, drain lifted to keep drain to gate small
        volts, device, pair, time = self.worst(write({20: {"g9": 3.4, "b2": 3.0}}))
        self.assertAlmostEqual(volts, 3.4, delta=1e-6)
        self.assertEqual(device, "S9")
        self.assertIn(pair, ("gate to source", "gate to body"))

    def test_worst_of_two_events_either_order(self):
        smaller_first = self.worst(write({30: {"g5": 4.6}, 120: {"gb5": 5.1}}))
        smaller_last = self.worst(write({30: {"gb5": 5.1}, 120: {"g5": 4.6}}))
        self.assertAlmostEqual(smaller_first[0], 3.6, delta=1e-6)
        self.assertAlmostEqual(smaller_last[0], 3.6, delta=1e-6)
        self.assertAlmostEqual(smaller_first[3], 120 * 10e-9, delta=1e-12)
        self.assertAlmostEqual(smaller_last[3], 30 * 10e-9, delta=1e-12)

    def test_power_up_before_the_wake_is_not_counted(self):
        volts, device, pair, time = self.worst(write({5: {"gb5": 5.5}, 60: {"gb5": 4.6}}))
        self.assertAlmostEqual(volts, 3.1, delta=1e-6)
        self.assertAlmostEqual(time, 60 * 10e-9, delta=1e-12)

    def test_script_prints_the_figure(self):
        path = write({50: {"gb5": 4.7}})
        result = subprocess.run([sys.executable, stress.__file__, path], capture_output=True, text=True)
        os.unlink(path)
        self.assertEqual(result.returncode, 0)
        self.assertIn("stress_v = 3.2", result.stdout)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, stress.__file__, "/nonexistent/record.txt"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_missing_net_fails(self):
        path = write({})
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("v(xdut.xcore.gb5)", "v(xdut.xcore.gx5)", 1))
        result = subprocess.run([sys.executable, stress.__file__, path], capture_output=True, text=True)
        os.unlink(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_garbled_file_fails(self):
        path = write({})
        with open(path, "a") as handle:
            handle.write("2.0e-06 3.0 1.5 nan\n")
        result = subprocess.run([sys.executable, stress.__file__, path], capture_output=True, text=True)
        os.unlink(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main()
