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


def record(window_at, switch_at, code_at, code=1, pin=1.8, vout_end=1.6, stop=300e-6, step=50e-9, duty=0.4,
           first_code=0, own=1, full=0, vhi_dip=None, switch=1, gap=None, flat_from=None):
    """Start record: output through 1.35 V at window_at, S1 closing every 1 us from switch_at

    The ratio code is first_code until code_at and code after it. Another switch
    (switch, S5 as 5) closes 0.5 us ahead of S1 from switch_at, and VHI dips by
    vhi_dip = (time, volts) for one sample. No switch closes inside gap = (from, to), and the
    output stays at its level from flat_from on.
    """
    gates = [f"g{number}" for number in range(1, 12)]
    names = ["voc", "vin", "vout", "vhi", "b1"] + gates + ["r0", "r1", "vdd", "own", "full"]
    plain = ("voc", "vin", "vout", "vdd", "own", "full")
    lines = [" ".join(["time"] + [f"v({n})" if n in plain else f"v(xdut.{n})" for n in names])]
    t = 0.0
    while t <= stop + step / 2:
        voc = ramp(t, 1e-6, 1.1e-6, 0.0, pin + 0.2)
        vin = ramp(t, 1e-6, 11e-6, 0.0, pin)
        at = t if flat_from is None else min(t, flat_from)
        vout = ramp(at, 1e-6, window_at, 0.0, 1.35) if at < window_at else ramp(at, window_at, stop, 1.35, vout_end)
        vhi = max(vin, vout)
        if vhi_dip is not None and abs(t - vhi_dip[0]) < step / 2:
            vhi -= vhi_dip[1]
        quiet = gap is not None and gap[0] <= t < gap[1]
        closed = not quiet and t >= switch_at and (t - switch_at) % 1e-6 < duty * 1e-6
        other = not quiet and t >= switch_at - 0.5e-6 and (t - switch_at + 0.5e-6) % 1e-6 < 0.4e-6
        levels = {gate: (0.0 if gate in ("g8", "g9", "g5") else vhi) for gate in gates}
        levels["g1"] = 0.0 if closed else vhi
        if other and switch != 1:
            name = f"g{switch}"
            levels[name] = vhi if name in ("g8", "g9", "g5") else 0.0
        now = code if t >= code_at else first_code
        r0 = VDD if now & 1 else 0.0
        r1 = VDD if now & 2 else 0.0
        values = [t, voc, vin, vout, vhi, 0.0] + [levels[gate] for gate in gates] + [r0, r1, VDD, own, full]
        lines.append(" ".join(f"{v:.9g}" for v in values))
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


class RailMargin(unittest.TestCase):
    def test_dip_after_switching_counts(self):
        print("start: a VHI dip of 80 mV after the first switching period is the margin")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, vhi_dip=(200e-6, 0.08)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vhi_margin_mv"], -80.0, delta=0.01)

    def test_dip_before_switching_is_left_out(self):
        print("start: a VHI dip before any switch closes is not counted")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, vhi_dip=(120e-6, 0.08)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vhi_margin_mv"], 0.0, delta=0.01)

    def test_first_period_of_another_switch_counts(self):
        print("start: a first period that closes S5 before S1 counts")
        for switch, dip_at in ((5, 159.9e-6), (9, 159.9e-6), (3, 159.9e-6)):
            code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6,
                                          vhi_dip=(dip_at, 0.12), switch=switch))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["vhi_margin_mv"], -120.0, delta=0.01)

    def test_larger_dip_wins_either_order(self):
        print("start: the deeper of two dips is the margin, in either order")
        for first, second in ((0.03, 0.07), (0.07, 0.03)):
            path = record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, vhi_dip=(180e-6, first))
            with open(path) as handle:
                lines = handle.read().splitlines()
            header = lines[0].split()
            column = header.index("v(xdut.vhi)")
            for number, line in enumerate(lines[1:], start=1):
                fields = line.split()
                if abs(float(fields[0]) - 250e-6) < 25e-9:
                    fields[column] = f"{float(fields[column]) - second:.9g}"
                    lines[number] = " ".join(fields)
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            code, figures, _ = run(path)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["vhi_margin_mv"], -70.0, delta=0.01)


class FullRun(unittest.TestCase):
    def test_own_ratio_time_and_highest_output(self):
        print("start: a full run gives the time to the source's own ratio and the highest output")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6, first_code=0,
                                      code=1, vout_end=2.3, full=1, duty=1.0, flat_from=280e-6))
        self.assertEqual(code, 0)
        self.assertNotIn("startup_us", figures)
        self.assertAlmostEqual(figures["own_ratio_us"], 239.0, delta=0.1)
        self.assertAlmostEqual(figures["vout_max"], 2.1733, delta=0.001)

    def test_own_ratio_time_after_a_guard(self):
        print("start: the time to the own ratio is where switching resumes after the guard, not the old phase's tail")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=240.68e-6, first_code=0,
                                      code=1, vout_end=2.0, full=1, gap=(240.7e-6, 270.3e-6), flat_from=280e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["own_ratio_us"], 269.3, delta=0.1)

    def test_output_peak_before_the_end(self):
        print("start: the highest output is found before the end of the run")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6, code=1, full=1, duty=1.0,
                      flat_from=280e-6)
        with open(path) as handle:
            lines = handle.read().splitlines()
        header = lines[0].split()
        column = header.index("v(vout)")
        fields = lines[4000].split()
        fields[column] = "2.41"
        lines[4000] = " ".join(fields)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        code, figures, _ = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vout_max"], 2.41, delta=1e-6)

    def test_full_run_in_another_ratio_gives_nothing(self):
        print("start: a full run that ends short of the source's own ratio gives no figure")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, code=0, pin=1.5,
                                      own=1, full=1))
        self.assertEqual(code, 3)
        self.assertEqual(figures, {})

    def test_normal_run_gives_no_own_ratio_time(self):
        print("start: a start that stops in the first right ratio gives no time to the own ratio")
        code, figures, _ = run(record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6, code=0, pin=1.5,
                                      own=1))
        self.assertEqual(code, 0)
        self.assertIn("startup_us", figures)
        self.assertNotIn("own_ratio_us", figures)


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


class Settling(unittest.TestCase):
    def reshape(self, path, shape):
        with open(path) as handle:
            lines = handle.read().splitlines()
        column = lines[0].split().index("v(vout)")
        for number, line in enumerate(lines[1:], start=1):
            fields = line.split()
            fields[column] = f"{shape(float(fields[0]), float(fields[column])):.9g}"
            lines[number] = " ".join(fields)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_output_falling_at_the_end_gives_nothing(self):
        print("start: an output that falls back inside the window at the end gives no figure")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=100e-6)
        self.reshape(path, lambda t, v: v if t < 280e-6 else 1.5 - 0.005 * (t - 280e-6) * 1e6)
        code, figures, text = run(path)
        self.assertEqual(code, 3)
        self.assertIn("falls", text)
        self.assertEqual(figures, {})

    def test_output_rising_just_inside_the_window_counts(self):
        print("start: an output just inside the window and rising gives the start time")
        code, figures, _ = run(record(window_at=290e-6, switch_at=160.3e-6, code_at=100e-6, vout_end=1.36))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["startup_us"], 289.0, delta=0.1)

    def test_full_run_may_settle_downwards(self):
        print("start: a full run whose output has settled downwards in its own ratio still counts")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6, code=1, full=1, duty=1.0)
        self.reshape(path, lambda t, v: v if t < 260e-6 else max(1.45, 1.5 - 0.005 * (t - 260e-6) * 1e6))
        code, figures, _ = run(path)
        self.assertEqual(code, 0)
        self.assertIn("own_ratio_us", figures)

    def test_full_run_still_moving_gives_nothing(self):
        print("start: a full run whose output still moves by over 5 % of the load gives no figure, either way")
        for slope in (0.0003, -0.0003):
            path = record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6, code=1, full=1, duty=1.0)
            self.reshape(path, lambda t, v, slope=slope: v if t < 260e-6 else 1.6 + slope * (t - 260e-6) * 1e6)
            code, figures, text = run(path)
            self.assertEqual(code, 3)
            self.assertIn("not settled", text)
            self.assertEqual(figures, {})

    def test_full_run_within_the_drift_counts(self):
        print("start: a full run drifting by 2 % of the load counts")
        path = record(window_at=150e-6, switch_at=160.3e-6, code_at=240e-6, code=1, full=1, duty=1.0)
        self.reshape(path, lambda t, v: v if t < 260e-6 else 1.6 - 0.00004 * (t - 260e-6) * 1e6)
        code, figures, _ = run(path)
        self.assertEqual(code, 0)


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
            handle.write("3.1e-4 1.8 x 1.6 1.8 0" + " 1.8" * 11 + " 0 0 1.2 1 0\n")
        code, figures, _ = run(path)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
