"""report_line.sh against signoff sim output with known answers"""

import os
import subprocess
import unittest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "report_line.sh")
FIGURES = ["vout", "ratio", "efficiency_pct"]
RUN = "converter typical iload=0.0002 vin=1.8: vout=1.7966, ratio=1, efficiency_pct=94.18, rout_ohm=22.6"
OTHER_ROW = ("row quiescent_power, not measured: 1 of 1 runs gave no value: at typical iload=0.0002 vin=1.8, "
             "the bench printed no pq_uw")


def run(text, figures=FIGURES):
    result = subprocess.run(["bash", SCRIPT, "converter"] + figures, input=text, capture_output=True, text=True)
    return result.returncode, result.stdout


class ReportLine(unittest.TestCase):
    def test_figures_with_other_rows_unmeasured_pass(self):
        print("report: every figure printed passes, though other rows are not measured there")
        code, out = run(f"{RUN}\n{OTHER_ROW}\nNot a sign-off.\n")
        self.assertEqual(code, 0)
        self.assertIn("efficiency_pct=94.18", out)
        self.assertNotIn("not measured", out)

    def test_missing_figure_fails(self):
        print("report: a run without efficiency fails")
        code, out = run(RUN.replace(", efficiency_pct=94.18", ", pq_uw=127.3") + "\n")
        self.assertEqual(code, 1)
        self.assertIn("efficiency_pct missing", out)

    def test_run_without_figures_fails(self):
        print("report: a run that printed no figure fails and says why")
        code, out = run("converter typical iload=0.0002 vin=1.8: the deck ran no analysis; see run.log\n")
        self.assertEqual(code, 1)
        self.assertIn("the deck ran no analysis", out)

    def test_one_incomplete_run_of_two_fails(self):
        print("report: one complete and one incomplete run fail, in either order")
        incomplete = RUN.replace("vin=1.8", "vin=1.3").replace(", ratio=1", "")
        for first, second in ((RUN, incomplete), (incomplete, RUN)):
            code, _ = run(f"{first}\n{second}\n")
            self.assertEqual(code, 1)

    def test_no_output_fails(self):
        print("report: no output at all fails")
        code, _ = run("")
        self.assertEqual(code, 1)

    def test_name_prefix_is_not_a_figure(self):
        print("report: vout_min does not stand in for vout")
        code, out = run("converter typical vin=1.8: vout_min=1.46, ratio=1, efficiency_pct=90\n")
        self.assertEqual(code, 1)
        self.assertIn("vout missing", out)


if __name__ == "__main__":
    unittest.main()
