#!/usr/bin/env python3
"""Time from an empty output to the window, in the ratio the start ends in

S1 closes in phase A of every ratio and stays closed in ratio 1, so a
converter that runs has S1 closed for a good part of every period. A run
to the source's own ratio (full = 1 in the record) must end in that ratio,
and gives the time to it in place of the start time.
"""

import sys

import record
from crossing import code_runs
from record import RecordError

GATES = [f"g{number}" for number in range(1, 12)]
COLUMNS = ["voc", "vin", "vout", "vhi", "b1"] + GATES + ["r0", "r1", "vdd", "own", "full"]
WINDOW = (1.35, 2.5)
SENSING_V = 1.0
END_STRETCH = 5e-6
PERIOD = 1e-6
C_OUT = 100e-9
LOAD = 200e-6
SETTLED_SHARE = 0.05
MIN_CLOSED = 0.2
MIN_SWITCHING = 100e-9
S5_ON_V = 0.5

# PMOS switches close with the gate low, NMOS S8 and S9 with it high
PMOS = ["g1", "g2", "g3", "g4", "g6", "g7", "g10", "g11"]
NMOS = ["g8", "g9"]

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


def any_closed(table):
    """1 where any switch is closed, else 0; S5 is closed with its gate 0.5 V over B1"""
    flags = []
    for i, vhi in enumerate(table["vhi"]):
        half = vhi / 2
        closed = vhi > SENSING_V and (any(table[gate][i] < half for gate in PMOS)
                                      or any(table[gate][i] > half for gate in NMOS)
                                      or table["g5"][i] - table["b1"][i] > S5_ON_V)
        flags.append(1.0 if closed else 0.0)
    return flags


def first_closing(time, closed, start):
    """First time after start at which a switch closes, or is found closed"""
    for t, c in zip(time, closed):
        if t > start and c:
            return t
    return None


def first_switching(time, closed, start):
    """First time after start from which a switch stays closed for MIN_SWITCHING"""
    since = None
    for t, c in zip(time, closed):
        if t <= start:
            continue
        if not c:
            since = None
        elif since is None:
            since = t
        if since is not None and t - since >= MIN_SWITCHING:
            return since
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
    full = table["full"][-1] > 0.5
    own = round(table["own"][-1])

    # state at the end
    pin_end = record.integral(time, table["vin"], tail, end) / END_STRETCH
    vout_end = record.integral(time, table["vout"], tail, end) / END_STRETCH
    runs = code_runs(table)
    code_end = runs[-1][0]
    low, high = ALLOWED[code_end]
    if not low < pin_end < high:
        raise NotStarted(f"ratio code {code_end} at a pin of {pin_end:.3f} V")
    if full and code_end != own:
        raise NotStarted(f"ratio code {code_end} at the end, not the source's own {own}")
    if not WINDOW[0] <= vout_end <= WINDOW[1]:
        raise NotStarted(f"output {vout_end:.3f} V at the end, outside the window")
    closed = s1_closed(table)
    if record.integral(time, closed, tail, end) < MIN_CLOSED * END_STRETCH:
        raise NotStarted("S1 is not closing at the end")

    # A start stops soon after the output enters the window, so the output must
    # still rise there with the load on. A full run must end settled in its
    # ratio, its net output current within 5 % of the load either way.
    early = record.integral(time, table["vout"], tail, tail + PERIOD) / PERIOD
    late = record.integral(time, table["vout"], end - PERIOD, end) / PERIOD
    if not full and late < early:
        raise NotStarted(f"the output falls from {early:.4f} to {late:.4f} V at the end")
    drift = C_OUT * (late - early) / (END_STRETCH - PERIOD)
    if full and abs(drift) > SETTLED_SHARE * LOAD:
        raise NotStarted(f"the output is not settled, {drift * 1e6:.1f} uA into the output at the end")

    # moments the start is complete
    below = [t for t, v in zip(time, table["vout"]) if v < WINDOW[0]]
    in_window = rising(time, table["vout"], WINDOW[0], after=below[-1] - 1e-12) if below else time[0]
    if in_window is None:
        raise NotStarted("the output is below the window at the end")
    switching = first_closing(time, closed, sensing)
    ratio_set = max(runs[-1][1], step)
    done = max(in_window, switching, ratio_set)

    # rail margin from the first switching period on
    switches = any_closed(table)
    first = first_switching(time, switches, sensing)
    if first is None:
        raise NotStarted("no switch closes")
    margin = record.rail_margin(table, first, end)

    pin = [v for t, v in zip(time, table["vin"]) if t >= switching]
    figures = {
        "vin_min": min(pin),
        "vin_peak": max(table["vin"]),
        "vout_max": max(table["vout"]),
        "vhi_margin_mv": 1e3 * margin,
        "detail": (code_end, pin_end, vout_end, (in_window - step) * 1e6,
                   (switching - step) * 1e6, (ratio_set - step) * 1e6, (first - step) * 1e6),
    }
    if full:
        own_switching = first_switching(time, switches, runs[-1][1])
        if own_switching is None:
            raise NotStarted("no switch closes in the source's own ratio")
        figures["own_ratio_us"] = (max(own_switching, in_window) - step) * 1e6
    else:
        figures["startup_us"] = (done - step) * 1e6
    return figures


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
    code, pin, vout, window, switching, ratio, first = figures.pop("detail")
    print(f"start: ratio code {code} at a pin of {pin:.4f} V, output {vout:.4f} V")
    print(f"start: window at {window:.2f} us, first switch closed at {first:.2f} us, S1 switching at "
          f"{switching:.2f} us, ratio set at {ratio:.2f} us")
    for name in ["startup_us", "own_ratio_us", "vin_min", "vin_peak", "vout_max", "vhi_margin_mv"]:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
