"""start_time.py against start records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import start_time  # noqa: E402

VDD = 1.2
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "start_time.py")


def ramp(t, t0, t1, low, high):
    if t <= t0:
        return low
    if t >= t1:
        return high
    return low + (high - low) * (t - t0) / (t1 - t0)


def record(window_at, switch_at, code_at, code=1, pin=1.8, vout_end=1.6, stop=300e-6, step=50e-9, duty=0.4):
    """Start record: output through 1.35 V at window_at, S1 closing every 1 us from switch_at"""
    names = ["voc", "vin", "vout", "vhi", "g1", "r0", "r1", "vdd"]
    lines = [" ".join(["time"] + [f"v({n})" if n in ("voc", "vin", "vout", "vdd") else f"v(xdut.{n})"
                                  for n in names])]
    t = 0.0
    while t <= stop + step / 2:
        voc = ramp(t, 1e-6, 1.1e-6, 0.0, pin + 0.2)
        vin = ramp(t, 1e-6, 11e-6, 0.0, pin)
        vout = ramp(t, 1e-6, window_at, 0.0, 1.35) if t < window_at else ramp(t, window_at, stop, 1.35, vout_end)
        vhi = vin
        closed = t >= switch_at and (t - switch_at) % 1e-6 < duty * 1e-6
        g1 = 0.0 if closed else vhi
        now = code if t >= code_at else 0
        r0 = VDD if now & 1 else 0.0
        r1 = VDD if now & 2 else 0.0
        lines.append(" ".join(f"{v:.9g}" for v in [t, voc, vin, vout, vhi, g1, r0, r1, VDD]))
        t += step
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


class KnownAnswers(unittest.TestCase):
    def test_window_last(self):
        print("start: output reaches the window last")
        code, figures, _ = run(record(window_at=200e-6, switch_at=150.3e-6, code_at=100e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["startup_us"], 199.0, delta=0.1)
        self.assertAlmostEqual(figures["vin_min"], 1.8, delta=0.01)
        self.assertAlmostEqual(figures["vin_peak"], 1.8, delta=0.01)

    def test_switching_last(self):
        print("start: switching starts last")
        code, figures, _ = run(record(window_at=150e-6, switch_at=220.3e-6, code_at=100e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["startup_us"], 219.3, delta=0.1)

    def test_ratio_last(self):
        print("start: the ratio settles last")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["startup_us"], 239.0, delta=0.1)


    def test_ratio_one_held_closed(self):
        print("start: S1 held closed in ratio 1 counts as running")
        code, figures, _ = run(record(window_at=150e-6, switch_at=170.3e-6, code_at=100e-6, duty=1.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["startup_us"], 169.3, delta=0.1)


class NoStart(unittest.TestCase):
    def test_output_below_window(self):
        print("start: an output that ends below the window gives no figure")
        code, figures, text = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, vout_end=1.2))
        self.assertEqual(code, 3)
        self.assertEqual(figures, {})

    def test_wrong_ratio(self):
        print("start: a ratio wrong for the pin gives no figure")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, code=3))
        self.assertEqual(code, 3)
        self.assertEqual(figures, {})

    def test_not_switching(self):
        print("start: no switching at the end gives no figure")
        code, figures, _ = run(record(window_at=150e-6, switch_at=400e-6, code_at=100e-6))
        self.assertEqual(code, 3)
        self.assertEqual(figures, {})


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        print("start: a missing record fails")
        code, figures, _ = run("/nonexistent/start.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_missing_column(self):
        print("start: a record without the output column fails")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6)
        with open(path) as handle:
            lines = handle.read().replace("v(vout)", "v(other)")
        with open(path, "w") as handle:
            handle.write(lines)
        code, figures, _ = run(path)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_garbled_line(self):
        print("start: a garbled line fails")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6)
        with open(path, "a") as handle:
            handle.write("3.1e-4 1.8 x 1.6 1.8 1.8 0 0 1.2\n")
        code, figures, _ = run(path)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
