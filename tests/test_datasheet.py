"""datasheet.py error budget and inputs"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

TRIPS = {1: 1.6, 2: 2.4, 3: 3.0}
SPREADS = {1: 0.01, 2: 0.02, 3: 0.03}
HYSTERESIS = {1: 0.04, 2: 0.04, 3: 0.04}
RESISTANCE = {"3/2": 500.0, "1": 25.0, "2/3": 250.0, "1/2": 150.0}


class Budget(unittest.TestCase):
    def test_known_edges(self):
        print("budget: edges of each ratio from trips, spread, hysteresis and R")
        edges = datasheet.budget_edges(TRIPS, SPREADS, HYSTERESIS, RESISTANCE)
        low_in, low_out, high_in, high_out = edges["3/2"]
        self.assertAlmostEqual(low_out, 1.5 * 1.2 - 0.1)
        self.assertAlmostEqual(high_in, 1.61)
        self.assertAlmostEqual(high_out, 1.5 * 1.61 - 0.1)
        low_in, low_out, high_in, high_out = edges["1/2"]
        self.assertAlmostEqual(low_in, 3.0 - 0.04 - 0.03)
        self.assertAlmostEqual(low_out, 0.5 * 2.93 - 0.03)
        self.assertAlmostEqual(high_out, 1.65 - 0.03)
        low_in, low_out, high_in, high_out = edges["1"]
        self.assertAlmostEqual(low_out, 1.55 - 0.005)
        self.assertAlmostEqual(high_out, 2.42 - 0.005)

    def test_spread_widens_both_ends(self):
        print("budget: a wider spread lowers the lowest and raises the highest output")
        narrow = datasheet.budget_edges(TRIPS, SPREADS, HYSTERESIS, RESISTANCE)
        wide = datasheet.budget_edges(TRIPS, {k: 2 * v for k, v in SPREADS.items()}, HYSTERESIS, RESISTANCE)
        for ratio in ("1", "2/3"):
            self.assertLess(wide[ratio][1], narrow[ratio][1])
            self.assertGreater(wide[ratio][3], narrow[ratio][3])

    def test_missing_trip_fails(self):
        print("budget: a missing trip must fail")
        with self.assertRaises(DatasheetError):
            datasheet.budget_edges({1: 1.6, 2: 2.4}, SPREADS, HYSTERESIS, RESISTANCE)

    def test_missing_ratio_fails(self):
        print("budget: a missing ratio's resistance must fail")
        with self.assertRaises(DatasheetError):
            datasheet.budget_edges(TRIPS, SPREADS, HYSTERESIS, {"3/2": 500.0, "1": 25.0, "2/3": 250.0})


class Values(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_rows_and_spread(self):
        print("values: rows are read and their spread taken in both orders")
        path = self.write('row,where,value,unit,netlist\ntrip_1v6,"typical, 3sigma",1.61,V,schematic\n'
                          'trip_1v6,"typical, 3sigma",1.59,V,schematic\n')
        rows = datasheet.read_values(path)
        self.assertEqual(datasheet.spread(rows, "trip_1v6")[:2], (1.59, 1.61))

    def test_garbled_value_fails(self):
        print("values: a value that is not a number must fail")
        path = self.write("row,where,value,unit,netlist\nfunction,typical,n/a,V,schematic\n")
        with self.assertRaises(DatasheetError):
            datasheet.read_values(path)

    def test_missing_file_fails(self):
        print("values: a missing values.csv must fail")
        with self.assertRaises(DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate drive of S5 | at least 1 | 1.1697 | V | slow_cold vin=1.2 | 1.1697 | 1.8252 | met on the schematic |
| Start time | at most 700 | 447.1 | us | slow_cold vin=1.2 | 292 | 447.1 | met on the schematic |
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "s5_drive"
about = "Gate drive of S5"
figure = "s5_switch.s5_drive_v"
min = 1.0
"""

LIMITS = """kind = "models"

[[spec]]
name = "startup"
about = "Start time"
figure = "start.startup_us"
max = 700
"""


class RunFolders(unittest.TestCase):
    def setUp(self):
        self.report = tempfile.mkdtemp()
        for name in ["typical_after_30_iload_0.0002_trip_4", "typical_iload_0.0002_trip_4.5",
                     "typical_iload_0.0002_trip_5.0", "slow_cold_iload_0.0002_trip_4",
                     "typical_iload_0.0002_start_offset_0.1_vin_1.3", "typical_sample_3_vin_1.8", "typical_vin_1.8"]:
            os.makedirs(os.path.join(self.report, "spec", "bench", name))

    def find(self, corner, **at):
        return datasheet.run_folder(self.report, "bench", corner, **at)

    def test_values_as_numbers(self):
        print("run folders: 4 and 4.0, 5 and 5.0 are the same value")
        self.assertEqual(self.find("typical", after="30.0", iload="0.0002", trip="4"),
                         "typical_after_30_iload_0.0002_trip_4")
        self.assertEqual(self.find("typical", iload="0.0002", trip="5"), "typical_iload_0.0002_trip_5.0")

    def test_no_prefix_match(self):
        print("run folders: trip 4 is not trip 4.5, typical is not slow_cold")
        self.assertEqual(self.find("typical", iload="0.0002", trip="4.5"), "typical_iload_0.0002_trip_4.5")
        self.assertEqual(self.find("slow_cold", trip="4"), "slow_cold_iload_0.0002_trip_4")
        with self.assertRaises(DatasheetError):
            self.find("typical", iload="0.0002", trip="6")

    def test_names_with_underscores_and_samples(self):
        print("run folders: a parameter name with an underscore, mismatch samples left out")
        self.assertEqual(self.find("typical", start_offset="0.1", vin="1.3"),
                         "typical_iload_0.0002_start_offset_0.1_vin_1.3")
        self.assertEqual(self.find("typical", vin="1.8"), "typical_vin_1.8")

    def test_garbled_value_fails(self):
        with self.assertRaises(DatasheetError):
            self.find("typical", trip="four")


class SignoffRows(unittest.TestCase):
    def write(self, text, suffix=".md"):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def config(self):
        limits = self.write(LIMITS, ".toml")
        return self.write(CONFIG.format(limits=limits), ".toml")

    def test_rows_with_names_and_netlists(self):
        print("rows: each row of the report gets its name and its bench's netlist, in the report's order")
        table = datasheet.read_table(self.write(TABLE))
        judged = datasheet.signoff_rows(table, datasheet.spec_rows(self.config()))
        self.assertEqual([name for name, _, _ in judged], ["s5_drive", "startup"])
        self.assertEqual([netlist for _, _, netlist in judged], ["schematic", "extracted core"])
        self.assertEqual(judged[1][1]["Greatest"], "447.1")
        self.assertEqual(judged[0][1]["Where"], "slow_cold vin=1.2")

    def test_row_missing_from_configuration_fails(self):
        print("rows: a row of the report that the configuration lacks must fail")
        table = datasheet.read_table(self.write(TABLE.replace("Start time", "Stop time")))
        with self.assertRaises(DatasheetError):
            datasheet.signoff_rows(table, datasheet.spec_rows(self.config()))

    def test_second_table_is_read_on(self):
        print("rows: a second table with its own header adds its rows")
        table = datasheet.read_table(self.write(TABLE + "\n" + TABLE.replace("Start time", "Stop time")))
        self.assertEqual([row["Row"] for row in table], ["Gate drive of S5", "Start time", "Gate drive of S5",
                                                         "Stop time"])

    def test_other_columns_fail(self):
        print("rows: a table with other columns must fail")
        with self.assertRaises(DatasheetError):
            datasheet.read_table(self.write(TABLE.replace("| Worst |", "| Best |")))

    def test_short_line_fails(self):
        print("rows: a table line with a cell missing must fail")
        with self.assertRaises(DatasheetError):
            datasheet.read_table(self.write(TABLE.replace(" 447.1 | met", " met")))

    def test_empty_and_missing_tables_fail(self):
        print("rows: an empty or missing table must fail")
        with self.assertRaises(DatasheetError):
            datasheet.read_table(self.write(""))
        with self.assertRaises(DatasheetError):
            datasheet.read_table("/nonexistent/table.md")

    def test_garbled_configuration_fails(self):
        print("rows: a configuration that is not TOML must fail")
        with self.assertRaises(DatasheetError):
            datasheet.spec_rows(self.write("[[spec]\nname = ", ".toml"))

    def test_project_configuration_reads(self):
        print("rows: the project's own configuration names a bench for every row")
        rows = datasheet.spec_rows(datasheet.CONFIG)
        names = {name for name, _ in rows.values()}
        self.assertIn("function_typical", names)
        self.assertIn("s5_drive", names)


if __name__ == "__main__":
    unittest.main()
