#!/usr/bin/env python3
"""Least dead time at the power switch gates"""

import math
import os
import sys

# switch sets of each ratio, phase A and phase B
PHASES = {
    1.5: ({1, 5, 9}, {3, 4, 10, 11}),
    1.0: ({1, 2, 3, 4, 8, 9}, {1, 2, 3, 4, 8, 9}),
    0.6667: ({1, 2, 6, 7}, {3, 5, 9}),
    0.5: ({1, 2, 6, 7}, {3, 4, 8, 9}),
}
PMOS = {1, 2, 3, 4, 6, 7, 10, 11}
NMOS = {8, 9}
S5_ON_V = 0.5
COLUMNS = ["time"] + [f"g{k}" for k in range(1, 12)] + ["vhi", "b1", "r0", "r1", "vdd"]


class DataError(Exception):
    pass


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = {}
    for column in COLUMNS:
        matches = [i for i, name in enumerate(header)
                   if name == column or name.endswith(f".{column})") or name == f"v({column})"]
        if len(matches) != 1:
            raise DataError(f"{path}: column {column} not found once in the header")
        wanted[column] = matches[0]
    table = {column: [] for column in COLUMNS}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric")
        if any(math.isnan(value) for value in values):
            raise DataError(f"{path}: line {number} holds nan")
        # a second point at the same time, as ngspice stores at a breakpoint, replaces the first
        if table["time"] and values[wanted["time"]] == table["time"][-1]:
            for column in COLUMNS:
                table[column].pop()
        for column, index in wanted.items():
            table[column].append(values[index])
    if len(table["time"]) < 3:
        raise DataError(f"{path}: too few samples")
    if any(b <= a for a, b in zip(table["time"], table["time"][1:])):
        raise DataError(f"{path}: time does not increase")
    return table


def ratio_of(table):
    half = table["vdd"][-1] / 2
    code = (table["r0"][-1] > half) + 2 * (table["r1"][-1] > half)
    return [1.5, 1.0, 0.6667, 0.5][code]


def drive(table, k, i):
    """How far switch k is past its on threshold at sample i (positive is on)"""
    gate = table[f"g{k}"][i]
    if k in PMOS:
        return table["vhi"][i] / 2 - gate
    if k in NMOS:
        return gate - table["vhi"][i] / 2
    return gate - table["b1"][i] - S5_ON_V


def edges(table, k):
    """Interpolated times at which switch k turns on (+1) or off (-1)"""
    time = table["time"]
    found = []
    previous = drive(table, k, 0)
    for i in range(1, len(time)):
        present = drive(table, k, i)
        if (previous > 0) != (present > 0):
            t = time[i - 1] + (time[i] - time[i - 1]) * previous / (previous - present)
            found.append((t, 1 if present > 0 else -1))
        previous = present
    return found


def least_dead_time(table):
    phase_a, phase_b = PHASES[ratio_of(table)]
    only_a, only_b = phase_a - phase_b, phase_b - phase_a
    if not only_a or not only_b:
        return None
    switches = only_a | only_b
    initial = {k: drive(table, k, 0) > 0 for k in switches}
    events = sorted((t, k, sense) for k in switches for t, sense in edges(table, k))
    if not any(sense > 0 for _, _, sense in events):
        raise DataError("no switch of the toggling sets turns on in the record")

    # state of a group just before t
    def any_on(group, t):
        state = {k: initial[k] for k in group}
        for when, k, sense in events:
            if when >= t:
                break
            if k in group:
                state[k] = sense > 0
        return any(state.values())

    # first time at or after t from which the group is all off
    def all_off_from(group, t):
        state = {k: initial[k] for k in group}
        for when, k, sense in events:
            if k in group:
                state[k] = sense > 0
                if when >= t and not any(state.values()):
                    return when
        return table["time"][-1]

    least = math.inf
    for when, k, sense in events:
        if sense < 0:
            continue
        other = only_b if k in only_a else only_a
        if any_on(other, when):
            least = min(least, when - all_off_from(other, when))
            continue
        offs = [t for t, j, s in events if j in other and s < 0 and t <= when]
        if offs:
            least = min(least, when - max(offs))
    return least


def main(argv):
    if len(argv) != 2:
        print("usage: dead_time.py GATES_FILE", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        table = read_table(path)
        least = least_dead_time(table)
    except (OSError, DataError) as error:
        print(f"dead_time: {error}", file=sys.stderr)
        return 1
    if least is None:
        print("dead time: no switch toggles in this ratio")
        return 0
    if math.isinf(least):
        print("dead_time: no switch of one phase turned on after the other phase", file=sys.stderr)
        return 1
    print(f"dead_time_ns = {least * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
