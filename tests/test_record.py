"""Record reader: time points"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import record  # noqa: E402


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("time v(xdut.vin) v(vout)\n")
    for row in rows:
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    handle.close()
    return handle.name


class Reader(unittest.TestCase):
    def read(self, rows):
        path = write(rows)
        try:
            return record.read(path, ["vin", "vout"])
        finally:
            os.unlink(path)

    def test_columns_by_name(self):
        table = self.read([(0, 1.0, 2.0), (1e-6, 1.1, 2.1), (2e-6, 1.2, 2.2)])
        self.assertEqual(table["vin"], [1.0, 1.1, 1.2])
        self.assertEqual(table["vout"], [2.0, 2.1, 2.2])

    def test_repeated_time_keeps_the_later_point(self):
        # a breakpoint stores two points at one time
        table = self.read([(0, 1.0, 2.0), (1e-6, 1.1, 2.1), (1e-6, 1.5, 2.5), (2e-6, 1.2, 2.2)])
        self.assertEqual(table["time"], [0, 1e-6, 2e-6])
        self.assertEqual(table["vin"], [1.0, 1.5, 1.2])
        self.assertEqual(table["vout"], [2.0, 2.5, 2.2])

    def test_backward_time_fails(self):
        with self.assertRaises(record.RecordError):
            self.read([(0, 1.0, 2.0), (2e-6, 1.1, 2.1), (1e-6, 1.2, 2.2), (3e-6, 1.3, 2.3)])

    def test_missing_column_fails(self):
        path = write([(0, 1.0, 2.0), (1e-6, 1.1, 2.1), (2e-6, 1.2, 2.2)])
        try:
            with self.assertRaises(record.RecordError):
                record.read(path, ["vin", "vhi"])
        finally:
            os.unlink(path)

    def test_nan_fails(self):
        with self.assertRaises(record.RecordError):
            self.read([(0, 1.0, 2.0), (1e-6, float("nan"), 2.1), (2e-6, 1.2, 2.2)])


if __name__ == "__main__":
    unittest.main()
