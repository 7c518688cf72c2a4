#!/usr/bin/env python3
"""Time from an empty output to the window, in the ratio the start ends in

S1 closes in phase A of every ratio and stays closed in ratio 1, so a
converter that runs has S1 closed for a good part of every period.
"""

import sys

import record
from crossing import code_runs
from record import RecordError

COLUMNS = ["voc", "vin", "vout", "vhi", "g1", "r0", "r1", "vdd"]
WINDOW = (1.35, 2.5)
SENSING_V = 1.0
END_STRETCH = 5e-6
MIN_CLOSED = 0.2

# pin range in which each ratio code is right, with the comparators' hysteresis
ALLOWED = {0: (0.0, 1.61), 1: (1.55, 2.41), 2: (2.35, 3.01), 3: (2.95, 10.0)}


class NotStarted(Exception):
    pass


def rising(time, values, level, after=None):
    """Time of the first upward crossing of level, after a given time"""
    for i in range(1, len(time)):
        if after is not None and time[i] <= after:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b:
            return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    return None


def s1_closed(table):
    """1 where S1 is closed (its gate more than half the rail below VHI), else 0"""
    return [1.0 if vhi > SENSING_V and vhi - g1 > vhi / 2 else 0.0
            for vhi, g1 in zip(table["vhi"], table["g1"])]


def first_closing(time, closed, start):
    """First time after start at which S1 closes, or is found closed"""
    for t, c in zip(time, closed):
        if t > start and c:
            return t
    return None


def measure(table):
    time = table["time"]
    step = rising(time, table["voc"], 0.5)
    if step is None:
        raise RecordError("the source never steps")
    sensing = rising(time, table["vin"], SENSING_V, after=step)
    if sensing is None:
        raise NotStarted(f"the pin never reaches {SENSING_V} V")
    end = time[-1]
    tail = end - END_STRETCH
    if tail <= sensing:
        raise RecordError("the record ends before the pin is up")

    # state at the end
    pin_end = record.integral(time, table["vin"], tail, end) / END_STRETCH
    vout_end = record.integral(time, table["vout"], tail, end) / END_STRETCH
    runs = code_runs(table)
    code_end = runs[-1][0]
    low, high = ALLOWED[code_end]
    if not low < pin_end < high:
        raise NotStarted(f"ratio code {code_end} at a pin of {pin_end:.3f} V")
    if not WINDOW[0] <= vout_end <= WINDOW[1]:
        raise NotStarted(f"output {vout_end:.3f} V at the end, outside the window")
    closed = s1_closed(table)
    if record.integral(time, closed, tail, end) < MIN_CLOSED * END_STRETCH:
        raise NotStarted("S1 is not closing at the end")

    # moments the start is complete
    below = [t for t, v in zip(time, table["vout"]) if v < WINDOW[0]]
    in_window = rising(time, table["vout"], WINDOW[0], after=below[-1] - 1e-12) if below else time[0]
    if in_window is None:
        raise NotStarted("the output is below the window at the end")
    switching = first_closing(time, closed, sensing)
    ratio_set = max(runs[-1][1], step)
    done = max(in_window, switching, ratio_set)

    pin = [v for t, v in zip(time, table["vin"]) if t >= switching]
    return {
        "startup_us": (done - step) * 1e6,
        "vin_min": min(pin),
        "vin_peak": max(table["vin"]),
        "detail": (code_end, pin_end, vout_end, (in_window - step) * 1e6,
                   (switching - step) * 1e6, (ratio_set - step) * 1e6),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: start_time.py RECORD", file=sys.stderr)
        return 2
    try:
        table = record.read(record.locate(argv[1]), COLUMNS)
        figures = measure(table)
    except (OSError, RecordError) as error:
        print(f"start_time: {error}", file=sys.stderr)
        return 1
    except NotStarted as error:
        print(f"start: no figures, {error}")
        return 3
    code, pin, vout, window, switching, ratio = figures.pop("detail")
    print(f"start: ratio code {code} at a pin of {pin:.4f} V, output {vout:.4f} V")
    print(f"start: window at {window:.2f} us, switching at {switching:.2f} us, ratio set at {ratio:.2f} us")
    for name in ["startup_us", "vin_min", "vin_peak"]:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
