#!/usr/bin/env python3
"""Highest terminal voltage across the hv power devices"""

import sys

import record
from record import RecordError

# drain, gate, source and body of each device (VSS is ground)
DEVICES = {
    "S1": ("t1", "g1", "vin", "vhi"),
    "S2": ("t2", "g2", "vin", "vhi"),
    "S3": ("t1", "g3", "vout", "vhi"),
    "S4": ("t2", "g4", "vout", "vhi"),
    "S5": ("t2", "g5", "b1", "b1"),
    "S6": ("b1", "g6", "vout", "vhi"),
    "S7": ("b2", "g7", "vout", "vhi"),
    "S8": ("b1", "g8", "vss", "vss"),
    "S9": ("b2", "g9", "vss", "vss"),
    "S10": ("b1", "g10", "vin", "vhi"),
    "S11": ("b2", "g11", "vin", "vhi"),
    "M1": ("g5", "gb5", "b1", "b1"),
    "M2": ("gb5", "g5", "b1", "b1"),
}

NETS = sorted({net for terminals in DEVICES.values() for net in terminals} - {"vss"})

# count from the wake (stage 1), because the power-up before it is the test set's
COLUMNS = NETS + ["stage"]

QUANTITIES = {
    "gate to source": ("gate", "source"),
    "gate to drain": ("gate", "drain"),
    "gate to body": ("gate", "body"),
    "drain to source": ("drain", "source"),
}


def worst(table):
    """Highest magnitude from the wake on, over devices and terminal pairs: (volts, device, pair, time)"""
    samples = len(table["time"])
    nets = dict(table, vss=[0.0] * samples)
    counted = [i for i in range(samples) if table["stage"][i] > 0.5]
    if not counted:
        raise RecordError("the record never reaches the wake")
    found = (-1.0, None, None, None)
    for device, terminals in DEVICES.items():
        nodes = dict(zip(("drain", "gate", "source", "body"), terminals))
        for pair, (first, second) in QUANTITIES.items():
            a, b = nets[nodes[first]], nets[nodes[second]]
            for i in counted:
                value = abs(a[i] - b[i])
                if value > found[0]:
                    found = (value, device, pair, table["time"][i])
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: stress.py RECORD", file=sys.stderr)
        return 2
    try:
        table = record.read(record.locate(argv[1]), COLUMNS)
        volts, device, pair, time = worst(table)
    except (OSError, RecordError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"highest stress: {device} {pair}, {volts:.3f} V at {time * 1e6:.3f} us")
    print(f"stress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
