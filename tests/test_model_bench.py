"""model_bench.py measurements against known answers"""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from model_bench import FitError  # noqa: E402

FREQUENCY = 1e6
HALF = 0.5e-6
ILOAD = 200e-6
VDD = 1.2


def log(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items())


class SettlingFactor(unittest.TestCase):
    def test_slow_limit(self):
        print("formula: a capacitor that settles in both phases gives its slow-switching limit")
        self.assertAlmostEqual(model_bench.settling_factor(HALF, 10e-9, HALF, 20e-9), 1.0, places=9)

    def test_equal_phases(self):
        print("formula: equal phases give coth(T / 4 tau)")
        tau = 200e-9
        expected = 1.0 / math.tanh(2 * HALF / (4 * tau))
        self.assertAlmostEqual(model_bench.settling_factor(HALF, tau, HALF, tau), expected, places=9)

    def test_fast_limit(self):
        print("formula: a capacitor far from settling gives tau_a / t_a + tau_b / t_b")
        factor = model_bench.settling_factor(HALF, 1e-3, HALF, 3e-3)
        self.assertAlmostEqual(factor / ((1e-3 + 3e-3) / HALF), 1.0, places=3)

    def test_zero_time_constant_fails(self):
        print("formula: a zero time constant must fail")
        with self.assertRaises(FitError):
            model_bench.settling_factor(HALF, 0.0, HALF, 1e-9)


class OutputResistance(unittest.TestCase):
    SMALL = {s: 1e-3 for s in range(1, 12)}

    def test_slow_limits(self):
        print("formula: 1 nF at 1 MHz gives 500, 222.2 and 125 ohm in 3/2, 2/3 and 1/2")
        for code, expected in ((0, 500.0), (2, 2000.0 / 9.0), (3, 125.0)):
            value = model_bench.output_resistance(code, self.SMALL, 1e-9, 1e-9, HALF, HALF, FREQUENCY)
            self.assertAlmostEqual(value, expected, places=3)

    def test_fast_limit_three_halves(self):
        print("formula: in 3/2 seven switches at half the charge add 3.5 times one switch")
        resistance = {s: 10.0 for s in range(1, 12)}
        value = model_bench.output_resistance(0, resistance, 1.0, 1.0, HALF, HALF, FREQUENCY)
        self.assertAlmostEqual(value, 35.0, places=3)

    def test_fast_limit_one_half(self):
        print("formula: in 1/2 eight switches at a quarter of the charge add one switch's resistance")
        resistance = {s: 10.0 for s in range(1, 12)}
        value = model_bench.output_resistance(3, resistance, 1.0, 1.0, HALF, HALF, FREQUENCY)
        self.assertAlmostEqual(value, 10.0, places=3)

    def test_between_limits_is_not_their_sum(self):
        print("formula: between the limits the result lies under the sum of the two")
        resistance = {s: 60.0 for s in range(1, 12)}
        value = model_bench.output_resistance(0, resistance, 1e-9, 1e-9, HALF, HALF, FREQUENCY)
        self.assertGreater(value, 500.0)
        self.assertLess(value, 500.0 + 3.5 * 60.0 - 1.0)

    def test_series_loop_switches_count(self):
        print("formula: a slow S5 in 3/2 raises the output resistance, a slow S6 does not")
        resistance = {s: 1e-3 for s in range(1, 12)}
        base = model_bench.output_resistance(0, resistance, 1.0, 1.0, HALF, HALF, FREQUENCY)
        slow_s5 = model_bench.output_resistance(0, {**resistance, 5: 10.0}, 1.0, 1.0, HALF, HALF, FREQUENCY)
        slow_s6 = model_bench.output_resistance(0, {**resistance, 6: 10.0}, 1.0, 1.0, HALF, HALF, FREQUENCY)
        self.assertAlmostEqual(slow_s5 - base, 10.0 / 2.0, places=2)
        self.assertAlmostEqual(slow_s6, base, places=6)

    def test_ratio_one(self):
        print("formula: ratio 1 is the two top paths in parallel")
        value = model_bench.output_resistance(1, {1: 20.0, 2: 30.0, 3: 20.0, 4: 30.0}, 1e-9, 1e-9, HALF, HALF,
                                              FREQUENCY)
        self.assertAlmostEqual(value, 24.0, places=9)

    def test_missing_capacitor_fails(self):
        print("formula: a capacitor of 0 F must fail")
        with self.assertRaises(FitError):
            model_bench.output_resistance(0, self.SMALL, 0.0, 1e-9, HALF, HALF, FREQUENCY)


def matrix_log(fly1, fly2, top, bottom, coupling=0.0, asymmetry=1.0):
    """AC log of two flying capacitors with top and bottom plates to ground and B1 to B2 coupled"""
    ground = {"t1": top, "b1": bottom, "t2": top, "b2": bottom}
    mutual = {("t1", "b1"): fly1, ("t2", "b2"): fly2, ("b1", "b2"): coupling}
    values = {}
    for row in model_bench.PLATES:
        for column in model_bench.PLATES:
            if row == column:
                value = ground[row] + sum(c for pair, c in mutual.items() if row in pair)
            else:
                value = -mutual.get((row, column), mutual.get((column, row), 0.0))
                if (row, column) == ("b1", "t1"):
                    value *= asymmetry
            values[f"cap_{row}_{column}"] = value
    return values


class PlateCapacitance(unittest.TestCase):
    def test_flying_capacitors(self):
        print("plates: flying capacitors of 0.99 and 0.98 nF read back")
        matrix = model_bench.capacitance_matrix(matrix_log(0.99e-9, 0.98e-9, 1e-12, 5e-12))
        c1, c2 = model_bench.flying_capacitances(matrix)
        self.assertAlmostEqual(c1, 0.99e-9, places=18)
        self.assertAlmostEqual(c2, 0.98e-9, places=18)

    def test_one_half(self):
        print("plates: in 1/2 the bottom plates take 5 pF times VOUT each from VOUT, the tops 1 pF from VIN")
        matrix = model_bench.capacitance_matrix(matrix_log(1e-9, 1e-9, 1e-12, 5e-12))
        plate_in, plate_out = model_bench.plate_capacitances(3, matrix, 3.2)
        self.assertAlmostEqual(plate_out, 10e-12, places=18)
        self.assertAlmostEqual(plate_in, 1e-12, places=18)

    def test_three_halves(self):
        print("plates: in 3/2 the bottom plates rise on VIN by VIN/2 and VIN, the tops on VOUT")
        matrix = model_bench.capacitance_matrix(matrix_log(1e-9, 1e-9, 1e-12, 5e-12))
        plate_in, plate_out = model_bench.plate_capacitances(0, matrix, 1.3)
        self.assertAlmostEqual(plate_in, 7.5e-12, places=18)
        self.assertAlmostEqual(plate_out, 1e-12, places=18)

    def test_two_thirds_coupling(self):
        print("plates: in 2/3 a B1 to B2 coupling counts with the difference of their swings")
        matrix = model_bench.capacitance_matrix(matrix_log(1e-9, 1e-9, 0.0, 0.0, coupling=2e-12))
        plate_in, plate_out = model_bench.plate_capacitances(2, matrix, 2.7)
        # B1 swings VOUT/2, B2 swings VOUT, so the coupling moves VOUT/2 across 2 pF both ways
        self.assertAlmostEqual(plate_out, 0.0, places=18)
        self.assertAlmostEqual(plate_in, 0.0, places=18)

    def test_unequal_coupling_fails(self):
        print("plates: a coupling that differs between its two readings must fail")
        with self.assertRaises(FitError):
            model_bench.capacitance_matrix(matrix_log(1e-9, 1e-9, 1e-12, 5e-12, asymmetry=1.1))

    def test_missing_reading_fails(self):
        print("plates: a missing AC reading must fail")
        values = matrix_log(1e-9, 1e-9, 1e-12, 5e-12)
        del values["cap_b2_t2"]
        with self.assertRaises(FitError):
            model_bench.capacitance_matrix(values)


def switch_log(code, resistance, dv=0.025):
    """Plate currents of a switch run with the given on-resistances"""
    values = {"hold_dv_v": dv}
    if code == 1:
        values["ia_vin"] = -dv / resistance[1] - dv / resistance[2]
        values["ia_vout"] = dv / resistance[3] + dv / resistance[4]
        return values
    for phase, table in model_bench.PLATE_SWITCHES[code].items():
        for plate, switch, sign in table:
            values[f"i{phase}_{plate}"] = sign * dv / resistance[switch]
    return values


class SwitchResistance(unittest.TestCase):
    VALUES = {1: 58.0, 2: 16.0, 3: 21.0, 4: 22.0, 5: 13.0, 6: 38.0, 7: 39.0, 8: 7.0, 9: 11.0, 10: 57.0, 11: 59.0}

    def test_each_ratio(self):
        print("switches: every closed switch reads back in 3/2, 2/3 and 1/2")
        for code in (0, 2, 3):
            found = model_bench.switch_resistances(code, switch_log(code, self.VALUES))
            for switch, value in found.items():
                self.assertAlmostEqual(value, self.VALUES[switch], places=9)

    def test_ratio_one(self):
        print("switches: ratio 1 reads the VIN and VOUT pairs")
        values = {1: 22.0, 2: 22.0, 3: 24.0, 4: 24.0}
        found = model_bench.switch_resistances(1, switch_log(1, values))
        self.assertAlmostEqual(found[1], 22.0, places=9)
        self.assertAlmostEqual(found[4], 24.0, places=9)

    def test_swapped_sign_fails(self):
        print("switches: a current against its expected direction must fail")
        values = switch_log(0, self.VALUES)
        values["ib_t1"] = -values["ib_t1"]
        with self.assertRaises(FitError):
            model_bench.switch_resistances(0, values)

    def test_disagreeing_plates_fail(self):
        print("switches: S5 reading unequally on its two plates must fail")
        values = switch_log(0, self.VALUES)
        values["ia_t2"] *= 1.5
        with self.assertRaises(FitError):
            model_bench.switch_resistances(0, values)

    def test_missing_current_fails(self):
        print("switches: a missing plate current must fail")
        values = switch_log(2, self.VALUES)
        del values["ib_b2"]
        with self.assertRaises(FitError):
            model_bench.switch_resistances(2, values)


def window(vin, rout, inet, offset=10e-6, quiescent=20e-6, ratio=1.5, code=0):
    """Averages of one window of a converter with output resistance rout and an offset current"""
    iconv = ILOAD + inet
    vout = ratio * vin - rout * (iconv + offset)
    iin = ratio * (iconv + offset) + quiescent
    return {
        "vout": vout, "vin": vin, "voc": vin + 1e3 * iin, "iin": iin, "target": vin,
        "expect": code, "codes": {code}, "inet": inet, "iload": ILOAD,
        "p_in": vin * iin, "p_load": vout * ILOAD, "margin": 0.0,
    }


class ConverterFigures(unittest.TestCase):
    def test_slope_and_power(self):
        print("converter: slope of 500 ohm, input power and deficit resistance with a 10 uA offset")
        figures = model_bench.converter_figures(window(1.3, 500.0, -10e-6), window(1.3, 500.0, 50e-6))
        self.assertAlmostEqual(figures["slope_ohm"], 500.0, places=6)
        self.assertAlmostEqual(figures["rout_ohm"], 500.0 * 210e-6 / ILOAD, places=6)
        self.assertAlmostEqual(figures["input_w"], 1.3 * (1.5 * 210e-6 + 20e-6), places=12)

    def test_both_orders(self):
        print("converter: the two windows in either order give the same figures")
        low, high = window(1.3, 500.0, 60e-6), window(1.3, 500.0, -5e-6)
        forward = model_bench.converter_figures(dict(low), dict(high))
        backward = model_bench.converter_figures(dict(high), dict(low))
        self.assertAlmostEqual(forward["slope_ohm"], backward["slope_ohm"], places=6)
        self.assertAlmostEqual(forward["vout"], backward["vout"], places=12)

    def test_rising_output_fails(self):
        print("converter: an output that rises with its current must fail")
        first, second = window(1.3, 500.0, -10e-6), window(1.3, 500.0, 50e-6)
        first["vout"], second["vout"] = second["vout"], first["vout"]
        with self.assertRaises(Exception):
            model_bench.converter_figures(first, second)

    def test_wake_in_both_orders(self):
        print("wake: the worse EN placement of each side, in both orders")
        self.assertEqual(model_bench.wake_comparison([4.03, 4.02, 4.52], [4.01, 4.05, 4.50]), (4.52, 4.50))
        self.assertEqual(model_bench.wake_comparison([4.52, 4.03, 4.02], [4.50, 4.01, 4.05]), (4.52, 4.50))

    def test_wake_missing_placement_fails(self):
        print("wake: a single EN placement or a negative time must fail")
        with self.assertRaises(FitError):
            model_bench.wake_comparison([3.02, 4.5], [3.05, 2.01, 4.5])
        with self.assertRaises(FitError):
            model_bench.wake_comparison([3.02, -1.0, 4.5], [3.05, 2.01, 4.5])

    def test_errors(self):
        print("converter: relative errors keep their sign, and a zero reference fails")
        self.assertAlmostEqual(model_bench.relative_error_pct(105.0, 100.0), 5.0, places=9)
        self.assertAlmostEqual(model_bench.relative_error_pct(95.0, 100.0), -5.0, places=9)
        with self.assertRaises(FitError):
            model_bench.relative_error_pct(1.0, 0.0)


def block_logs(code=0, cmp_final=(0, 0, 0, 1), vhi_charge=-7.8e-12, settle=(654.0, 163.0)):
    values = switch_log(code, SwitchResistance.VALUES)
    values.update(matrix_log(0.99e-9, 0.99e-9, 1e-12, 5e-12))
    values.update({"hold_code": code, "hold_vin_v": 1.3, "hold_vout_v": 1.846, "phase_a_ns": 478.3,
                   "phase_b_ns": 478.5, "q_vhi": vhi_charge, "q_vdd": -0.56e-12, "q_vddl": -0.25e-12,
                   "q_vddc": -1.2e-12, "vrail_v": 1.846, "drive_delay_ns": 5.7, "clock_delay_ns": 22.1})
    sense = {"hold_code": code, "hold_vin_v": 1.3, "hold_vout_v": 1.846, "sense_vin_ua": 1.46,
             "sense_vout_ua": 0.62, "sense_vdd_ua": 12.4, "ref_settle_ns": settle[0], "decide_ns": settle[1],
             "cmp1_final": cmp_final[0], "cmp2_final": cmp_final[1], "cmp3_final": cmp_final[2],
             "cmpo_final": cmp_final[3]}
    return log(values), log(sense)


class BlockFit(unittest.TestCase):
    def test_three_halves(self):
        print("blocks: 3/2 parameters from a switch and a sense log")
        block = model_bench.fit_blocks(0, *block_logs(), VDD)
        self.assertAlmostEqual(block["cdrive"], 7.8e-12 / 1.846, places=18)
        self.assertAlmostEqual(block["idd"], 12.4e-6 + 2.01e-12 * FREQUENCY, places=12)
        self.assertAlmostEqual(block["gin"], 1.46e-6 / 1.3, places=15)
        self.assertAlmostEqual(block["drive_ns"], 27.8, places=9)
        self.assertAlmostEqual(block["settle_ns"], 654.0, places=9)
        self.assertGreater(block["rout"], 505.0)
        self.assertLess(block["rout"], 520.0)

    def test_settling_in_both_orders(self):
        print("blocks: settling is the later of the reference and the decisions, in both orders")
        for settle in ((654.0, 1082.0), (1082.0, 654.0)):
            block = model_bench.fit_blocks(0, *block_logs(settle=settle), VDD)
            self.assertAlmostEqual(block["settle_ns"], 1082.0, places=9)

    def test_wrong_ratio_fails(self):
        print("blocks: a switch run held in another ratio must fail")
        with self.assertRaises(FitError):
            model_bench.fit_blocks(2, *block_logs(), VDD)

    def test_wrong_comparators_fail(self):
        print("blocks: a sense run whose comparators ended in another code must fail")
        with self.assertRaises(FitError):
            model_bench.fit_blocks(0, *block_logs(cmp_final=(1, 0, 0, 1)), VDD)

    def test_returned_drive_charge_fails(self):
        print("blocks: a rail that takes charge back over a period must fail")
        with self.assertRaises(FitError):
            model_bench.fit_blocks(0, *block_logs(vhi_charge=+1e-12), VDD)

    def test_switched_capacitance(self):
        print("blocks: switched capacitance of 3/2 from its parts")
        block = {"vin": 1.3, "vout": 1.8, "rail": 1.8, "cdrive": 4e-12, "cpin": 10e-12, "cpout": 1e-12,
                 "gin": 1e-6, "gout": 0.5e-6}
        beyond = 1.5 * (1e-12 * 1.8 * FREQUENCY + 0.5e-6 * 1.8 + 4e-12 * 1.8 * FREQUENCY) + 10e-12 * 1.3 * FREQUENCY \
            + 1e-6 * 1.3
        self.assertAlmostEqual(model_bench.switched_capacitance(0, block), beyond * 1.3 / (FREQUENCY * 1.8 ** 2),
                               places=18)


class TripFit(unittest.TestCase):
    LOG = "\n".join([
        "rise_1v6            =  1.599000e+00 at=  1.1e-03",
        "rise_2v4            =  2.398000e+00 at=  1.5e-03",
        "rise_3v0            =  3.001000e+00 at=  1.8e-03",
        "fall_1v6            =  1.558000e+00 at=  3.6e-03",
        "fall_2v4            =  2.357000e+00 at=  3.2e-03",
        "fall_3v0            =  2.960000e+00 at=  2.9e-03",
    ])

    def test_trips(self):
        print("trips: rising trips and hysteresis from a trip log")
        trips = model_bench.fit_trips(self.LOG)
        self.assertAlmostEqual(trips[1][0], 1.599)
        self.assertAlmostEqual(trips[2][1], 0.041)
        self.assertAlmostEqual(trips[3][1], 0.041)

    def test_swapped_edges_fail(self):
        print("trips: a falling edge above its rising edge must fail")
        with self.assertRaises(FitError):
            model_bench.fit_trips(self.LOG.replace("1.599000e+00", "1.500000e+00"))

    def test_failed_measure_fails(self):
        print("trips: a failed measure must fail")
        with self.assertRaises(FitError):
            model_bench.fit_trips(self.LOG.replace("rise_2v4            =  2.398000e+00", "rise_2v4 = failed"))

    def test_garbled_lines_are_ignored_and_then_missing(self):
        print("trips: a log with no parsable figure must fail")
        with self.assertRaises(FitError):
            model_bench.needed(model_bench.figures_in("wake1 = \nwake2 = 3..0\n"), ["wake1", "wake2"], "log")


if __name__ == "__main__":
    unittest.main()
