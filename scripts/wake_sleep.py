#!/usr/bin/env python3
"""Wake after a long sleep: pin, output, rail and ratio changes"""

import sys

import record
from crossing import code_runs
from record import RecordError

COLUMNS = ["vin", "vout", "vdd", "en", "vhi", "r0", "r1", "voc", "closed"]
TIMING = ["sleep_time", "wake_time", "trip_level", "rising", "code_before", "source_held", "right_code"]

# the pin counts as at its open-circuit level within this
SETTLED_V = 0.01

# ratio changes are counted over this time after EN
CHANGE_WINDOW = 20e-6

# the ratio code at the wake is read this long after the first switching
SETTLE_CODE = 100e-9

# a held source must be within this of its level at the wake
HELD_V = 1e-3

# the loaded pin before the sleep is read over this time
LOADED_WINDOW = 2e-6

# falling trip below a rising one
HYSTERESIS_V = 0.04


class WrongPoint(Exception):
    pass


def read_timing(path):
    """Named values the deck writes as NAME = VALUE lines"""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{path}: line {number} is not NAME = VALUE")
            if not equals:
                raise RecordError(f"{path}: line {number} is not NAME = VALUE")
    missing = [name for name in TIMING if name not in values]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} missing")
    return values


def crossing_after(time, values, level, start):
    """First time after start at which values rise through level"""
    for i in range(1, len(time)):
        if time[i] < start:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b:
            return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    return None


def measure(table, timing):
    time = table["time"]
    vdd = table["vdd"][0]
    sleep_at = timing["sleep_time"]
    if time[-1] < timing["wake_time"] + CHANGE_WINDOW:
        raise RecordError("the record ends before 20 us after the wake")

    # ratio before the sleep
    runs = code_runs(table)
    before = [run for run in runs if run[1] < sleep_at - 0.1e-6]
    if not before or before[-1][0] != round(timing["code_before"]):
        found = before[-1][0] if before else "none"
        raise WrongPoint(f"ratio code {found} before the sleep, expected {round(timing['code_before'])}")

    # pin at the wake
    enabled = crossing_after(time, table["en"], vdd / 2, timing["wake_time"] - 10e-9)
    if enabled is None:
        raise RecordError("EN never rises at the wake")
    pin = record.value_at(time, table["vin"], enabled)
    source = record.value_at(time, table["voc"], enabled)
    if abs(pin - source) > SETTLED_V:
        raise WrongPoint(f"pin {pin:.4f} V at the wake, {1e3 * abs(pin - source):.1f} mV from the source")
    if timing["rising"] and pin <= timing["trip_level"]:
        raise WrongPoint(f"pin {pin:.4f} V at the wake, not above the {timing['trip_level']} V trip")
    if not timing["rising"] and pin >= timing["trip_level"]:
        raise WrongPoint(f"pin {pin:.4f} V at the wake, not below the {timing['trip_level']} V trip")

    # first switching after the wake
    switched = crossing_after(time, table["closed"], 0.5, enabled)
    if switched is None:
        raise WrongPoint("no switch closed after the wake")

    def over(name, start, end=None):
        return [v for t, v in zip(time, table[name]) if t >= start and (end is None or t <= end)]

    # first switching in the right ratio, where the deck names one
    right_us = None
    if timing["right_code"] >= 0:
        right_us = right_ratio_time(table, timing, runs, enabled, sleep_at)

    margin = record.rail_margin(table, switched, time[-1])
    window_end = enabled + CHANGE_WINDOW
    after = [run for run in runs if run[2] > switched + SETTLE_CODE and run[1] <= window_end]
    return {
        "wake_us": 1e6 * (switched - enabled),
        "vin_wake": pin,
        "vin_peak": max(over("vin", enabled)),
        "vhi_margin_mv": 1e3 * margin,
        "vout_min": min(over("vout", sleep_at)),
        "vout_max": max(over("vout", sleep_at)),
        "changes": max(len(after) - 1, 0),
        "codes": [(run[0], run[1]) for run in after],
        "right_ratio_us": right_us,
    }


def right_ratio_time(table, timing, runs, enabled, sleep_at):
    """EN to the first switching in the ratio that holds the loaded pin (us), or None

    The deck names that ratio. Where it holds the source through the sleep,
    the ratio before the sleep is the right one once the pin was loaded below
    its falling trip, where no lower ratio holds, and the source at the wake
    must be the held one.
    """
    time = table["time"]
    right = round(timing["right_code"])
    if timing["source_held"] > 0:
        source = record.value_at(time, table["voc"], enabled)
        if abs(source - timing["source_held"]) > HELD_V:
            raise WrongPoint(f"source {source:.4f} V at the wake, not the held {timing['source_held']:.4f} V")
        loaded = record.between(time, table["vin"], sleep_at - LOADED_WINDOW, sleep_at - 20e-9)
        falling_trip = timing["trip_level"] - HYSTERESIS_V
        if max(loaded) >= falling_trip:
            raise WrongPoint(f"pin up to {max(loaded):.4f} V before the sleep, not below the {falling_trip:.2f} V trip")
        if right != round(timing["code_before"]):
            raise RecordError(f"right ratio code {right} is not the code {round(timing['code_before'])} "
                              "held before the sleep")
    edge = crossing_after(time, table["closed"], 0.5, enabled)
    while edge is not None:
        if [run[0] for run in runs if run[1] <= edge <= run[2]][:1] == [right]:
            return 1e6 * (edge - enabled)
        later = [t for t in time if t > edge]
        edge = crossing_after(time, table["closed"], 0.5, later[0] + 1e-15) if later else None
    return None


def main(argv):
    if len(argv) != 3:
        print("usage: wake_sleep.py RECORD TIMING", file=sys.stderr)
        return 2
    try:
        table = record.read(record.locate(argv[1]), COLUMNS)
        timing = read_timing(record.locate(argv[2]))
        figures = measure(table, timing)
    except (OSError, RecordError) as error:
        print(f"wake_sleep: {error}", file=sys.stderr)
        return 1
    except WrongPoint as error:
        print(f"wake_sleep: no figures, {error}")
        return 3
    for code, start in figures.pop("codes"):
        print(f"ratio code {code} from {start * 1e6:.3f} us")
    for name in ["wake_us", "vin_wake", "vin_peak", "vhi_margin_mv", "vout_min", "vout_max", "changes"]:
        print(f"{name} = {figures[name]:.6g}")
    if timing["right_code"] >= 0:
        if figures["right_ratio_us"] is None:
            print(f"right_ratio_us: no switching in ratio code {round(timing['right_code'])} "
                  f"by the end of the record, {1e6 * (table['time'][-1] - timing['wake_time']):.1f} us after EN")
        else:
            print(f"right_ratio_us = {figures['right_ratio_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
