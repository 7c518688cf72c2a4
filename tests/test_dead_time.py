"""dead_time.py against gate records with known answers"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dead_time  # noqa: E402

VHI = 1.8
VDD = 1.2


def ramp(t, t0, rise, low, high):
    """Edge from low to high starting at t0, linear over rise"""
    if t <= t0:
        return low
    if t >= t0 + rise:
        return high
    return low + (high - low) * (t - t0) / rise


def record(ratio_code, gates, stop=2e-6, step=0.5e-9):
    """Write a gate record: gates maps switch number to a function of time"""
    names = dead_time.COLUMNS
    lines = [" ".join(["time"] + [f"v(xdut.{n})" for n in names[1:]])]
    r0 = VDD if ratio_code & 1 else 0.0
    r1 = VDD if ratio_code & 2 else 0.0
    t = 0.0
    while t <= stop:
        row = [t]
        for k in range(1, 12):
            if k in gates:
                row.append(gates[k](t))
            elif k in dead_time.PMOS:
                row.append(VHI)
            else:
                row.append(0.0)
        row += [VHI, 0.6, r0, r1, VDD]
        lines.append(" ".join(f"{value:.6e}" for value in row))
        t += step
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


def pmos_gate(on_at, off_at, edge=2e-9):
    """PMOS gate low between on_at and off_at"""
    return lambda t: VHI - ramp(t, on_at - edge / 2, edge, 0, VHI) + ramp(t, off_at - edge / 2, edge, 0, VHI)


def nmos_gate(on_at, off_at, edge=2e-9):
    return lambda t: ramp(t, on_at - edge / 2, edge, 0, VHI) - ramp(t, off_at - edge / 2, edge, 0, VHI)


def s5_gate(on_at, off_at, edge=2e-9, high=1.6):
    # B1 sits at 0.6 V in the record
    return lambda t: 0.6 + ramp(t, on_at - edge / 2, edge, 0, high) - ramp(t, off_at - edge / 2, edge, 0, high)


class DeadTime(unittest.TestCase):
    def measure(self, path):
        try:
            return dead_time.least_dead_time(dead_time.read_table(path))
        finally:
            os.unlink(path)

    def test_known_gap_in_half(self):
        # ratio 1/2: A = S6 on 100..500 ns, B = S8 on 520..900 ns, 20 ns gap
        path = record(3, {6: pmos_gate(100e-9, 500e-9), 8: nmos_gate(520e-9, 900e-9)})
        self.assertAlmostEqual(self.measure(path) * 1e9, 20.0, delta=0.5)

    def test_worst_of_two_gaps_either_order(self):
        # S6 twice, S8 between: gaps of 40 ns then 10 ns, and 10 ns then 40 ns
        def twice(first, second):
            return lambda t: pmos_gate(*first)(t) + pmos_gate(*second)(t) - VHI

        smaller_last = record(3, {6: twice((100e-9, 500e-9), (1000e-9, 1500e-9)),
                                  8: nmos_gate(540e-9, 990e-9)})
        smaller_first = record(3, {6: twice((100e-9, 500e-9), (1000e-9, 1500e-9)),
                                   8: nmos_gate(510e-9, 960e-9)})
        self.assertAlmostEqual(self.measure(smaller_last) * 1e9, 10.0, delta=0.5)
        self.assertAlmostEqual(self.measure(smaller_first) * 1e9, 10.0, delta=0.5)

    def test_factor_of_two_is_caught(self):
        path = record(3, {6: pmos_gate(100e-9, 500e-9), 8: nmos_gate(540e-9, 900e-9)})
        value = self.measure(path) * 1e9
        self.assertLess(abs(value - 40.0), 1.0)

    def test_overlap_is_negative(self):
        # S8 turns on 15 ns before S6 turns off
        path = record(3, {6: pmos_gate(100e-9, 500e-9), 8: nmos_gate(485e-9, 900e-9)})
        self.assertAlmostEqual(self.measure(path) * 1e9, -15.0, delta=0.5)

    def test_swapped_polarity_is_caught(self):
        # an NMOS read as high-on: S8 gate low in 520..900 means on outside it
        path = record(3, {6: pmos_gate(100e-9, 500e-9),
                          8: lambda t: VHI - nmos_gate(520e-9, 900e-9)(t)})
        self.assertLess(self.measure(path), 0)

    def test_floating_switch_in_three_halves(self):
        # ratio 3/2: S5 (A) off at 500 ns, S10 (B) on at 525 ns
        path = record(0, {5: s5_gate(100e-9, 500e-9), 10: pmos_gate(525e-9, 900e-9)})
        self.assertAlmostEqual(self.measure(path) * 1e9, 25.0, delta=0.5)

    def test_ratio_one_has_no_dead_time(self):
        path = record(1, {1: pmos_gate(0, 2e-6)})
        self.assertIsNone(self.measure(path))

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, dead_time.__file__, "/nonexistent/gates.txt"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("time v(xdut.g1)\n0 1.8\n1e-9 abc\n")
        handle.close()
        result = subprocess.run([sys.executable, dead_time.__file__, handle.name],
                                capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertNotEqual(result.returncode, 0)

    def test_repeated_time_point_is_read(self):
        # ngspice stores a breakpoint twice; the gap must still read 20 ns
        path = record(3, {6: pmos_gate(100e-9, 500e-9), 8: nmos_gate(520e-9, 900e-9)})
        with open(path) as handle:
            lines = handle.readlines()
        lines.insert(400, lines[400])
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assertAlmostEqual(self.measure(path) * 1e9, 20.0, delta=0.5)

    def test_time_going_back_fails(self):
        path = record(3, {6: pmos_gate(100e-9, 500e-9), 8: nmos_gate(520e-9, 900e-9)})
        with open(path) as handle:
            lines = handle.readlines()
        lines[400], lines[401] = lines[401], lines[400]
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(dead_time.DataError):
            self.measure(path)

    def test_no_switching_fails(self):
        path = record(3, {})
        with self.assertRaises(dead_time.DataError):
            self.measure(path)


if __name__ == "__main__":
    unittest.main()
