#!/usr/bin/env python3
"""Pin, gate-drive rail and ratio changes across one trip crossing"""

import sys

import record
from record import RecordError

# a ratio code held for less than this is a skew between the two bits
MIN_DWELL = 100e-9

# busy counts the microseconds with a switch closed in the new ratio
COLUMNS = ["vin", "vout", "vhi", "vdd", "r0", "r1", "stage", "expect", "busy"]


class WrongRatio(Exception):
    pass


def first_rise(time, values, level):
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b:
            return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    raise RecordError(f"stage never reaches {level}")


def code_runs(table):
    """Ratio codes as (code, start, end), short runs dropped and equal neighbours merged"""
    runs = []
    for t, r0, r1, vdd in zip(table["time"], table["r0"], table["r1"], table["vdd"]):
        code = (r0 > vdd / 2) + 2 * (r1 > vdd / 2)
        if runs and runs[-1][0] == code:
            runs[-1][2] = t
        else:
            if runs:
                runs[-1][2] = t
            runs.append([code, t, t])
    kept = [run for run in runs if run[2] - run[1] >= MIN_DWELL] or runs[-1:]
    merged = []
    for run in kept:
        if merged and merged[-1][0] == run[0]:
            merged[-1][2] = run[2]
        else:
            merged.append(list(run))
    return merged


def measure(table):
    time = table["time"]
    stepped = first_rise(time, table["stage"], 1.5)
    runs = code_runs(table)
    before = [run for run in runs if run[1] < stepped]
    after = [run for run in runs if run[1] >= stepped]
    old = round(record.value_at(time, table["expect"], stepped - 1e-9))
    new = round(table["expect"][-1])
    if not before or before[-1][0] != old:
        found = before[-1][0] if before else "none"
        raise WrongRatio(f"ratio code {found} before the step, expected {old}")
    if runs[-1][0] != new:
        raise WrongRatio(f"ratio code {runs[-1][0]} at the end, expected {new}")

    def over(name, start):
        return [v for t, v in zip(time, table[name]) if t >= start]

    return {
        "vin_peak": max(over("vin", stepped)),
        "vhi_peak": max(over("vhi", stepped)),
        "vin_min": min(over("vin", stepped)),
        "changes": len(after),
        "switching_us": table["busy"][-1],
        "vout_min": min(over("vout", stepped)),
        "vout_max": max(over("vout", stepped)),
        "vhi_margin_mv": 1e3 * record.rail_margin(table, stepped, time[-1]),
        "moments": [(run[0], run[1]) for run in after],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: crossing.py RECORD", file=sys.stderr)
        return 2
    try:
        table = record.read(record.locate(argv[1]), COLUMNS)
        figures = measure(table)
    except (OSError, RecordError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    except WrongRatio as error:
        print(f"crossing: no figures, {error}")
        return 3
    for code, start in figures.pop("moments"):
        print(f"ratio code {code} from {start * 1e6:.3f} us")
    for name in ["vin_peak", "vhi_peak", "vin_min", "changes", "vout_min", "vout_max", "switching_us",
                 "vhi_margin_mv"]:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
