#!/usr/bin/env python3
"""Settled output and efficiency from two output levels"""

import sys

import record
from record import RecordError, integral, value_at

# kit capacitors whose stored energy enters the balance (nominal values)
C_FLY = 1.0e-9
C_VHI = 200e-12

# rectifier model of the benches
SOURCE_OHM = 1e3

RATIOS = {0: 1.5, 1: 1.0, 2: 2.0 / 3.0, 3: 0.5}
PERIOD = 1e-6
PIN_TOLERANCE_V = 0.010
EXTRAPOLATION_LIMIT_V = 0.100
NO_LOAD_A = 1e-6

COLUMNS = ["vin", "vout", "vdd", "i(vsense)", "i(vvdd)", "i(vload)", "i(vcout)", "vhi",
           "t1", "b1", "t2", "b2", "r0", "r1", "window", "target", "expect", "voc"]


class OffPoint(Exception):
    """The run is not at the operating point that it names"""


def crossings(time, values, level):
    """Interpolated times at which a column crosses level, with +1 rising and -1 falling"""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0):
            t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            found.append((t, 1 if b >= 0 else -1))
    return found


def window(table, number):
    """Start and end of measurement window 1 or 2 from the window column"""
    time, marks = table["time"], table["window"]
    edges = crossings(time, marks, number - 0.5)
    for (start, up), (end, down) in zip(edges, edges[1:]):
        if up > 0 and down < 0 and abs(value_at(time, marks, (start + end) / 2) - number) < 0.25:
            return start, end
    raise RecordError(f"window {number} not found in the record")


def ratio_codes(table, start, end):
    """Ratio codes read at every sample of an interval"""
    codes = set()
    for t, r0, r1, vdd in zip(table["time"], table["r0"], table["r1"], table["vdd"]):
        if start <= t <= end:
            codes.add((r0 > vdd / 2) + 2 * (r1 > vdd / 2))
    return codes


def stored(table, t):
    """Energy in both flying capacitors and on VHI at time t"""
    at = {name: value_at(table["time"], table[name], t) for name in ("t1", "b1", "t2", "b2", "vhi")}
    fly = 0.5 * C_FLY * ((at["t1"] - at["b1"]) ** 2 + (at["t2"] - at["b2"]) ** 2)
    return fly + 0.5 * C_VHI * at["vhi"] ** 2


def measure_window(table, start, end):
    """Averages, net output current and powers over one window"""
    time = table["time"]
    span = end - start
    if abs(span / PERIOD - round(span / PERIOD)) > 0.01 or round(span / PERIOD) < 1:
        raise RecordError(f"window of {span * 1e6:.3f} us is not a whole number of periods")

    def mean(name):
        return integral(time, table[name], start, end) / span

    def energy(voltage, current, sign=1.0):
        power = [sign * v * i for v, i in zip(table[voltage], table[current])]
        return integral(time, power, start, end)

    supplied = energy("vin", "i(vsense)") + energy("vdd", "i(vvdd)", -1.0)
    return {
        "start": start,
        "end": end,
        "vout": mean("vout"),
        "vin": mean("vin"),
        "voc": mean("voc"),
        "iin": mean("i(vsense)"),
        "target": mean("target"),
        "expect": round(mean("expect")),
        "codes": ratio_codes(table, start, end),
        "inet": mean("i(vcout)"),
        "iload": mean("i(vload)"),
        "p_in": (supplied - (stored(table, end) - stored(table, start))) / span,
        "p_load": energy("vout", "i(vload)") / span,
        "margin": record.rail_margin(table, start, end),
    }


def ripple(table, start, end):
    """Worst excursions of the output below and above its period average"""
    time, vout = table["time"], table["vout"]
    low, high = 0.0, 0.0
    periods = round((end - start) / PERIOD)
    for k in range(periods):
        a, b = start + k * PERIOD, start + (k + 1) * PERIOD
        va, vb = value_at(time, vout, a), value_at(time, vout, b)
        samples = [(t, v) for t, v in zip(time, vout) if a <= t <= b]
        trend = [v - va - (vb - va) * (t - a) / (b - a) for t, v in samples]
        average = integral(time, vout, a, b) / (b - a) - (va + vb) / 2
        low = min(low, min(trend) - average)
        high = max(high, max(trend) - average)
    return low, high


def settle(first, second):
    """Figures where the net output current is zero and the pin has settled on the source

    The pin capacitor is still charging in the windows, so the output is interpolated
    as its deficit below the ratio times the pin, and the pin follows from the source
    and the interpolated input current.
    """
    for name, w in (("first", first), ("second", second)):
        if w["codes"] != {w["expect"]}:
            found = ", ".join(str(code) for code in sorted(w["codes"]))
            raise OffPoint(f"ratio code {found} in the {name} window, expected {w['expect']}")
    ratio = RATIOS[first["expect"]]
    for w in (first, second):
        w["deficit"] = w["vout"] - ratio * w["vin"]
    if first["inet"] == second["inet"]:
        raise OffPoint("equal net output current in both windows")
    share = -first["inet"] / (second["inet"] - first["inet"])

    def at_zero(name):
        return first[name] + share * (second[name] - first[name])

    deficit = at_zero("deficit")
    if 0.0 <= share <= 1.0:
        beyond = 0.0
    else:
        beyond = min(abs(deficit - first["deficit"]), abs(deficit - second["deficit"]))
    if beyond > EXTRAPOLATION_LIMIT_V:
        raise OffPoint(f"zero net current lies {beyond * 1e3:.1f} mV beyond the output levels")
    iin = at_zero("iin")
    vin = at_zero("voc") - SOURCE_OHM * iin
    target = first["target"]
    if abs(vin - target) > PIN_TOLERANCE_V:
        raise OffPoint(f"settled pin {vin:.4f} V is not within {PIN_TOLERANCE_V * 1e3:.0f} mV of {target:.4f} V")
    vout = deficit + ratio * vin
    iload = at_zero("iload")
    figures = {
        "vout": vout,
        "vin_pin": vin,
        "ratio": ratio,
        "beyond_mv": beyond * 1e3,
        "vhi_margin_mv": 1e3 * min(first["margin"], second["margin"]),
    }

    # move the interpolated powers to the settled pin and output
    p_in = at_zero("p_in") + (vin - at_zero("vin")) * iin
    p_out = at_zero("p_load") + (vout - at_zero("vout")) * iload
    if abs(iload) < NO_LOAD_A:
        figures["pq_uw"] = 1e6 * p_in
        return figures
    efficiency = 100.0 * p_out / p_in
    if not 0.0 <= efficiency <= 100.0:
        raise OffPoint(f"efficiency of {efficiency:.2f} % is outside 0 to 100 %, a bench fault")
    figures["efficiency_pct"] = efficiency
    figures["rout_ohm"] = (ratio * vin - vout) / iload
    figures["drift_pct"] = 100.0 * first["inet"] / first["iload"]
    return figures


def report(table, bench):
    first = measure_window(table, *window(table, 1))
    second = measure_window(table, *window(table, 2))
    for name, w in (("first", first), ("second", second)):
        print(f"{name} window {w['start'] * 1e6:.2f} to {w['end'] * 1e6:.2f} us: output {w['vout']:.4f} V, "
              f"pin {w['vin']:.4f} V, net output current {w['inet'] * 1e6:.2f} uA")
    figures = settle(first, second)
    if figures["beyond_mv"] > 0:
        print(f"settled output extrapolated by {figures['beyond_mv']:.1f} mV")
    names = ["vout", "vin_pin", "ratio", "efficiency_pct", "pq_uw", "rout_ohm", "drift_pct", "vhi_margin_mv"]
    if bench == "range":
        low, high = ripple(table, first["start"], first["end"])
        figures["vout_min"] = figures["vout"] + low
        figures["vout_max"] = figures["vout"] + high
        if "efficiency_pct" in figures:
            figures["efficiency_peak_pct"] = figures["efficiency_pct"]
        names = ["vout_min", "vout_max", "efficiency_peak_pct"] + names
    for name in names:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("converter", "range"):
        print("usage: settled.py converter|range RECORD", file=sys.stderr)
        return 2
    path = record.locate(argv[2])
    try:
        table = record.read(path, COLUMNS)
        report(table, argv[1])
    except (OSError, RecordError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    except OffPoint as error:
        print(f"settled: no figures, {error}")
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
