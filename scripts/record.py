"""Waveform records written by ngspice's wrdata"""

import math
import os


class RecordError(Exception):
    pass


def locate(path):
    """Path of a record named relative to the run folder"""
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def matches(header_name, column):
    """A column is found by its vector name, with or without the instance path"""
    if header_name == column or header_name == f"v({column})":
        return True
    return header_name.startswith("v(") and header_name.endswith(f".{column})")


def read(path, columns):
    """Columns of a record by name, each a list of floats; time must increase

    ngspice can store two points at the same time at a breakpoint. The later one is kept.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = {}
    for column in ["time"] + list(columns):
        found = [i for i, name in enumerate(header) if matches(name, column.lower())]
        if len(found) != 1:
            raise RecordError(f"{path}: column {column} not found once in the header")
        wanted[column] = found[0]
    table = {column: [] for column in wanted}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values = [float(row[index]) for index in wanted.values()]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise RecordError(f"{path}: line {number} holds nan or inf")
        if table["time"] and values[0] == table["time"][-1]:
            for column in wanted:
                table[column].pop()
        for column, value in zip(wanted, values):
            table[column].append(value)
    time = table["time"]
    if len(time) < 3:
        raise RecordError(f"{path}: too few samples")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not increase")
    return table


def value_at(time, values, t):
    """Linear interpolation of a record column at time t"""
    if t < time[0] or t > time[-1]:
        raise RecordError(f"time {t:.4e} lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (t - time[low]) / span


def integral(time, values, start, end):
    """Trapezoidal integral of a column from start to end"""
    if not time[0] <= start < end <= time[-1]:
        raise RecordError(f"interval {start:.4e} to {end:.4e} lies outside the record")
    total = 0.0
    previous_t, previous_v = start, value_at(time, values, start)
    for t, v in zip(time, values):
        if t <= start:
            continue
        if t >= end:
            break
        total += 0.5 * (v + previous_v) * (t - previous_t)
        previous_t, previous_v = t, v
    total += 0.5 * (value_at(time, values, end) + previous_v) * (end - previous_t)
    return total


def between(time, values, start, end):
    """Samples of a column from start to end, with the interpolated end points"""
    inside = [v for t, v in zip(time, values) if start < t < end]
    return [value_at(time, values, start)] + inside + [value_at(time, values, end)]


def rail_margin(table, start, end):
    """Least margin of VHI over the higher of VIN and VOUT from start to end (V)"""
    found = [h - max(i, o) for t, h, i, o in zip(table["time"], table["vhi"], table["vin"], table["vout"])
             if start <= t <= end]
    if not found:
        raise RecordError(f"no sample from {start:.4e} to {end:.4e} for the rail margin")
    return min(found)


def product(first, second):
    return [a * b for a, b in zip(first, second)]
