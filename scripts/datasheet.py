#!/usr/bin/env python3
"""Datasheet writer"""

# Writes doc/datasheet.md and doc/wake_typ.png from the last sign-off run in
# build/signoff/rolling_ratio: spec/values.csv for the rows, each run's log
# for the figures that no row judges (output resistance, the model's
# parameters) and the typical wake run's record for the wake-up curve. The
# sweep's plots are the committed ones, named with the runs that made them.

import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

from model_bench import figures_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOAD = 200e-6
WINDOW = (1.35, 2.5)
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
RATIOS = {"3/2": 1.5, "1": 1.0, "2/3": 2.0 / 3.0, "1/2": 0.5}
CONVERTER_INPUTS = {"3/2": "1.3", "1": "1.8", "2/3": "2.6", "1/2": "3.2"}
WHOLE_CONVERTER = {"converter", "range", "crossing", "start", "sleep", "wake", "wake_sleep", "powerdown"}
CONFIG = os.path.join(ROOT, "signoff", "rolling_ratio.toml")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class DatasheetError(Exception):
    pass


# Inputs
def read_values(path):
    """Row values of values.csv: name -> list of (where, value, unit, netlist)"""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run make test first")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} has value {line['value']!r}")
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line.get("netlist", "")))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def run_figures(report, bench, folder):
    """'name = number' lines of one run's logs"""
    figures = {}
    paths = [os.path.join(report, "spec", bench, folder, name) for name in ("run.log", "post.log", "command.log")]
    found = [path for path in paths if os.path.exists(path)]
    if not found:
        raise DatasheetError(f"no log of {bench} in {os.path.join(report, 'spec', bench, folder)}")
    for path in found:
        with open(path, errors="replace") as handle:
            figures.update(figures_in(handle.read()))
    return figures


def run_folder(report, bench, corner, **at):
    """The run folder of a bench at a corner and parameters, as signoff names it

    signoff writes each parameter as _NAME_VALUE, with the value as the row
    gave it (4 from a row, 4.0 from the command line), so values are
    compared as numbers.
    """
    pattern = os.path.join(report, "spec", bench, f"{corner}*")
    for path in sorted(glob.glob(pattern)):
        name = os.path.basename(path)
        rest = name[len(corner):]
        if "sample" in rest or (rest and not rest.startswith("_")):
            continue
        values = dict(re.findall(r"_([a-z][a-z0-9_]*?)_(-?[0-9][0-9.eE+-]*)(?=_|$)", rest))
        try:
            if all(key in values and float(values[key]) == float(value) for key, value in at.items()):
                return name
        except ValueError:
            continue
    raise DatasheetError(f"no {bench} run at {corner} {at} in {report}")


def table_cells(line):
    return [field.strip() for field in line.strip().strip("|").split("|")]


def read_table(path):
    """Rows of signoff's spec/table.md, each a dictionary by column"""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run make test first")
    with open(path) as handle:
        lines = [line for line in handle if line.strip().startswith("|")]
    if not lines:
        raise DatasheetError(f"{path} holds no rows")
    header = table_cells(lines[0])
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path} has the columns {', '.join(header)}, not {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = table_cells(line)
        if fields == header or all(set(field) <= set("-:") and field for field in fields):
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: table line {number} has {len(fields)} cells, the header {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def spec_rows(config):
    """Rows of a sign-off configuration and the limits it includes: about -> (name, bench)"""
    specs = []
    paths = [config]
    while paths:
        path = paths.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}")
        specs += data.get("spec", [])
        if "include" in data:
            paths.append(os.path.join(ROOT, data["include"]))
    rows = {}
    for spec in specs:
        if "about" not in spec or "." not in spec.get("figure", ""):
            raise DatasheetError(f"row {spec.get('name', '?')} in {config} has no about or bench figure")
        rows[spec["about"]] = (spec["name"], spec["figure"].split(".")[0])
    return rows


# Tables of rows
def signoff_rows(table, specs):
    """Each row of the report with its name and netlist, in the report's order"""
    result = []
    for row in table:
        if row["Row"] not in specs:
            raise DatasheetError(f"the report's row '{row['Row']}' is not in the configuration")
        name, bench = specs[row["Row"]]
        result.append((name, row, netlist_of(bench)))
    return result


def spread(rows, name):
    if name not in rows:
        raise DatasheetError(f"row {name} is not in values.csv")
    values = [value for _, value, _, _ in rows[name]]
    return min(values), max(values), rows[name][0][2]


def typical_value(rows, name):
    typical = [value for where, value, _, _ in rows.get(name, []) if where.startswith("typical")]
    return typical


def netlist_of(bench):
    names = {"model": "model from block runs of the extracted core", "logic": "RTL in Icarus", "flow": "routed gates"}
    if bench in names:
        return names[bench]
    return "extracted core" if bench in WHOLE_CONVERTER else "schematic"


# Output-voltage error budget
def budget_edges(trips, spreads, hysteresis, resistance):
    """Lowest and highest output at each ratio's edges of the input range

    trips[k] rising trip (V), spreads[k] 3-sigma half-width (V), hysteresis[k]
    (V), resistance[ratio] output resistance (ohm), for one corner. A ratio's
    output is highest just below the rising trip above it (its trip plus the
    spread) and lowest just above the falling trip below it (the rising trip
    less the hysteresis and the spread), at 1.2 V for 3/2 and 3.3 V for 1/2.
    """
    for table, name in ((trips, "trip"), (spreads, "spread"), (hysteresis, "hysteresis")):
        if set(table) != {1, 2, 3}:
            raise DatasheetError(f"{name} needs the three trips")
    if set(resistance) != set(RATIOS):
        raise DatasheetError("output resistance needs the four ratios")
    low_input = {"3/2": 1.2, "1": trips[1] - hysteresis[1] - spreads[1],
                 "2/3": trips[2] - hysteresis[2] - spreads[2], "1/2": trips[3] - hysteresis[3] - spreads[3]}
    high_input = {"3/2": trips[1] + spreads[1], "1": trips[2] + spreads[2],
                  "2/3": trips[3] + spreads[3], "1/2": 3.3}
    edges = {}
    for ratio, m in RATIOS.items():
        drop = LOAD * resistance[ratio]
        edges[ratio] = (low_input[ratio], m * low_input[ratio] - drop, high_input[ratio], m * high_input[ratio] - drop)
    return edges


# Wake-up curve
def wake_plot(report, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = run_folder(report, "wake", "typical", vin="1.8")
    path = os.path.join(report, "spec", "wake", folder, "wake.txt")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = [name.lower() for name in lines[0]]
    columns = {name: [float(row[i]) for row in lines[1:]] for i, name in enumerate(header)}
    needed = ["time", "v(en)", "v(xdut.vrefb)", "v(xdut.vhi)", "v(xdut.g3)"]
    for name in needed:
        if name not in columns:
            raise DatasheetError(f"{path} has no column {name}")
    time = [t * 1e6 for t in columns["time"]]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(time, columns["v(en)"], label="EN")
    axes[0].plot(time, columns["v(xdut.vrefb)"], label="VREFB")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time, columns["v(xdut.vhi)"], label="VHI")
    axes[1].plot(time, columns["v(xdut.g3)"], label="G3 (S3 closed when low)")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Wake-up at typical, 1.8 V: EN before and after a rising edge, after a falling edge", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


# Document
def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def characteristics(rows):
    """Electrical characteristics: label, rows, bench, specification, scale"""
    items = [
        ("Output at 1.3, 1.8, 2.6 and 3.2 V, 200 uA", ["function"], "converter", "1.35 to 2.5 V"),
        ("Lowest output at the range holds, 200 uA", ["output_min", "output_min_holds"], "range", "at least 1.35 V"),
        ("Highest output at the range holds, 200 uA", ["output_max", "output_max_hold", "output_max_holds"], "range", "at most 2.5 V"),
        ("Efficiency at 1.3, 1.8, 2.6 and 3.2 V, 200 uA, both rails", ["efficiency"], "converter", "at least 55 %"),
        ("Peak efficiency over the holds, typical (stretch)", ["peak_efficiency", "peak_efficiency_holds"], "range", "at least 75 %"),
        ("Quiescent power, 3.3 V, no load, typical", ["quiescent_power"], "converter", "at most 180 uW"),
        ("Wake-up from EN to switching in the right ratio", ["wake_time"], "wake", "at most 5 us (stretch 2 us)"),
        ("Wake-up after a long sleep, source held through it", ["wake_sleep_time", "wake_sleep_held_source_time"],
         "wake_sleep", "at most 5 us (project rows)"),
        ("Reference settling from EN", ["reference_startup"], "wake", "at most 2 us"),
        ("Power-down input current, 3.3 V", ["powerdown_current"], "powerdown", "at most 500 nA"),
        ("Start from empty to the window", ["startup", "startup_slow"], "start", "at most 700 us (project row)"),
        ("Highest pin in a change to a lower ratio", ["vin_peak"], "crossing", "at most 3.3 V (project row)"),
        ("Rising trip 1.6 V, corners", ["trip_1v6_corners"], "trip", "1.56 to 1.64 V"),
        ("Rising trip 2.4 V, corners", ["trip_2v4_corners"], "trip", "2.36 to 2.44 V"),
        ("Rising trip 3.0 V, corners", ["trip_3v0_corners"], "trip", "2.96 to 3.04 V"),
        ("Rising trip 1.6 V, mean less and plus 3 sigma, 30 samples", ["trip_1v6"], "trip", "1.56 to 1.64 V"),
        ("Rising trip 2.4 V, mean less and plus 3 sigma, 30 samples", ["trip_2v4"], "trip", "2.36 to 2.44 V"),
        ("Rising trip 3.0 V, mean less and plus 3 sigma, 30 samples", ["trip_3v0"], "trip", "2.96 to 3.04 V"),
        ("Hysteresis, corners and 3 sigma", ["hysteresis_1v6", "hysteresis_2v4", "hysteresis_3v0",
                                             "hysteresis_1v6_mismatch", "hysteresis_2v4_mismatch",
                                             "hysteresis_3v0_mismatch"], "trip", "30 to 50 mV"),
        ("Buffer phase margin", ["buffer_phase_margin"], "buffer_loop", "at least 55 deg"),
        ("Highest voltage across an hv device", ["stress_converter", "stress_crossing", "stress_start",
                                                 "stress_start_slow"], "converter", "at most 3.6 V (project row)"),
        ("Model against transistors, output at 1.8 V, typical", ["model_agreement"], "model", "at most 30 mV"),
        ("Logic bench failures and reset unknowns", ["logic_bench", "logic_reset"], "logic", "0"),
        ("Routed logic: worst setup slack, slow and fast, 5 % derate", ["logic_setup_slack"], "flow", "at least 0 ns"),
        ("Routed logic: worst hold slack, slow and fast, 5 % derate", ["logic_hold_slack"], "flow", "at least 0 ns"),
        ("Routed logic: routing violations", ["logic_routed"], "flow", "0"),
    ]
    table = []
    for label, names, bench, specification in items:
        present = [name for name in names if name in rows]
        if not present:
            table.append((label, specification, "no value in the report", "", "", "", netlist_of(bench)))
            continue
        values = [value for name in present for _, value, _, _ in rows[name]]
        unit = rows[present[0]][0][2]
        typical = [v for name in present for v in typical_value(rows, name)]
        typical_text = f"{fmt(typical[0])}" if len(typical) == 1 else ""
        table.append((label, specification, fmt(min(values)), typical_text, fmt(max(values)), unit, netlist_of(bench)))
    return table


def budget_rows(report, rows):
    """Error budget at each corner from the trip rows and the converter runs"""
    spreads = {}
    for k, name in ((1, "1v6"), (2, "2v4"), (3, "3v0")):
        low, high, _ = spread(rows, f"trip_{name}")
        spreads[k] = (high - low) / 2
    result = {}
    for corner in CORNERS:
        trips, hysteresis = {}, {}
        for k, name in ((1, "1v6"), (2, "2v4"), (3, "3v0")):
            at_corner = [v for where, v, _, _ in rows.get(f"trip_{name}_corners", []) if where.split()[0] == corner]
            hyst = [v for where, v, _, _ in rows.get(f"hysteresis_{name}", []) if where.split()[0] == corner]
            if not at_corner or not hyst:
                raise DatasheetError(f"no trip or hysteresis of {name} at {corner} in values.csv")
            trips[k], hysteresis[k] = at_corner[0], hyst[0] / 1e3
        resistance = {}
        for ratio, vin in CONVERTER_INPUTS.items():
            folder = run_folder(report, "converter", corner, iload="0.0002", vin=vin)
            figures = run_figures(report, "converter", folder)
            if "rout_ohm" not in figures:
                raise DatasheetError(f"converter at {corner} and {vin} V printed no rout_ohm")
            resistance[ratio] = figures["rout_ohm"]
        result[corner] = (budget_edges(trips, spreads, hysteresis, resistance), resistance)
    return spreads, result


def write(report, run, out, png, config=CONFIG):
    rows = read_values(os.path.join(report, "spec", "values.csv"))
    judged = signoff_rows(read_table(os.path.join(report, "spec", "table.md")), spec_rows(config))
    model_folder = run_folder(report, "model", "typical", iload="0.0002", vin="1.8")
    model = run_figures(report, "model", model_folder)
    fallen_folder = run_folder(report, "wake_sleep", "typical", after="30", iload="0.0002", trip="4")
    fallen = run_figures(report, "wake_sleep", fallen_folder)
    for name in ("wake_us", "right_ratio_us"):
        if name not in fallen:
            raise DatasheetError(f"the long-sleep run with a falling source printed no {name}")
    spreads, budget = budget_rows(report, rows)
    wake_plot(report, png)
    area = core_area()
    lines = []
    add = lines.append

    add("# rolling-ratio datasheet")
    add("")
    add(f"This file is generated by `make datasheet` (scripts/datasheet.py) from {run}. "
        "Edit the generator, not this file.")
    add("")
    add("rolling-ratio is a series-parallel switched-capacitor converter in IHP SG13G2 that feeds the LDO of a "
        "battery-less 2.4 GHz tag from its rectified input. It takes 1.2 to 3.3 V at VIN and holds VOUT between "
        "1.35 and 2.5 V at 200 uA with one of four ratios (3/2, 1, 2/3 and 1/2), chosen by three comparators on a "
        "divided copy of VIN. It switches at the tag's 1 MHz clock and has no output regulation loop. Between bursts "
        "it sleeps with EN low.")
    add("")
    add("## Block diagram")
    add("")
    add("```")
    add(" VREF 0.6 V --> ref_buffer --VREFB--+")
    add(" VIN --> input_divider --taps--> comparator x3 --CMP1..3--+")
    add(" VIN, VOUT --> vout_monitor --CMPO------------------------+")
    add("                                                          v")
    add(" EN, CLK 1 MHz --> nonoverlap_clock, ratio_fsm --> SW1..SW11, VHI select, precharge")
    add("                                                          v")
    add(" VIN ====> power_core: shifters, drivers, S1..S11, C1 and C2 (2 x 1 nF) ====> VOUT")
    add("```")
    add("")
    add("## Pins")
    add("")
    add("| Pin | Direction | Level | Function |")
    add("|---|---|---|---|")
    add("| VIN | power in | 1.2 to 3.3 V | rectified input |")
    add("| VOUT | power out | 1.35 to 2.5 V | LDO input, 100 nF outside |")
    add("| VDD | supply | 1.08 to 1.32 V | always-on rail of the logic, buffer and comparators |")
    add("| VSS | ground | 0 V | |")
    add("| EN | in | VDD logic | low resets the logic at once, opens every switch and turns the sensing off |")
    add("| CLK | in | VDD logic | 1 MHz switching clock |")
    add("| VREF | in | 0.6 V | reference of the ratio thresholds |")
    add("")
    add("## Operating conditions")
    add("")
    add("| Quantity | Range |")
    add("|---|---|")
    add("| Input at VIN, from a rectifier of 1 kohm with 10 nF at the pin | 1.2 to 3.3 V |")
    add("| Always-on rail VDD | 1.08 to 1.32 V |")
    add("| Temperature | -20 to 85 C |")
    add("| Load | 200 uA on 100 nF |")
    add("| Clock | 1 MHz |")
    add("")
    add("## Electrical characteristics")
    add("")
    add(f"Every figure comes from {run}, over the corners typical, slow_cold (ss, 1.08 V, -20 C), slow_hot "
        "(ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C) where its row runs there. Typical is given where the row "
        "has one typical value. The last column names the netlist: the extracted core is the drawn power core, "
        "extracted, with the sensing blocks and the logic as schematics.")
    add("")
    add("| Parameter | Specification | Min | Typ | Max | Unit | Netlist |")
    add("|---|---|---|---|---|---|---|")
    for label, specification, low, typical, high, unit, netlist in characteristics(rows):
        add(f"| {label} | {specification} | {low} | {typical} | {high} | {unit} | {netlist} |")
    add("")
    add("The right ratio is the one that the trips give for the pin loaded by that ratio. Inside a hysteresis band "
        "either neighbour is right. The wake-up figures hold for a source that stays put through the sleep, also "
        "where the unloaded pin rises across a trip while the tag sleeps. After a sleep in which the source crossed "
        "a trip, VOUT can lie outside the window of the new ratio, and a precharge or a guard comes first, which "
        f"takes longer. In {run}, with the source fallen across the 2.36 V trip to 2.30 V in a long sleep (typical, "
        f"200 uA, extracted core), the converter first switched {fallen['wake_us']:.3f} us after EN and in ratio 1, "
        f"the right ratio there, {fallen['right_ratio_us']:.3f} us after EN.")
    add("")
    add("## Sign-off rows")
    add("")
    add(f"Every row of {run}, as `signoff` judged it (its `spec/table.md`), with the netlist of its bench. "
        "Worst at names the corner and parameters of the worst value. `signoff` calls the whole-converter rows "
        "\"on the schematic\" because the sensing blocks are schematics, while their power core is the extracted "
        "layout.")
    add("")
    add("| Row | Parameter | Limit | Least | Greatest | Unit | Worst at | Status | Netlist |")
    add("|---|---|---|---|---|---|---|---|---|")
    for name, row, netlist in judged:
        add(f"| `{name}` | {row['Row']} | {row['Limit']} | {row['Least']} | {row['Greatest']} | {row['Unit']} | "
            f"{row['Where']} | {row['Status']} | {netlist} |")
    add("")
    add("## Output-voltage error budget")
    add("")
    add("The output has no regulation loop, so its window is set by the trips and the output resistance. In each "
        "ratio the output is highest just below the rising trip above it and lowest just above the falling trip "
        "below it. Each trip is taken at its corner, moved by the 3-sigma spread of 30 mismatch samples at typical "
        "(half the width of the trip rows' mean less and plus 3 sigma), and the falling trip is the rising trip less "
        "the corner's hysteresis. The output is the ratio times that input, less 200 uA times the output resistance "
        "that the converter bench measured at that corner (at 1.3, 1.8, 2.6 and 3.2 V).")
    add("")
    add("| 3-sigma spread of the rising trips | 1.6 V | 2.4 V | 3.0 V |")
    add("|---|---|---|---|")
    add(f"| half-width (mV) | {1e3 * spreads[1]:.1f} | {1e3 * spreads[2]:.1f} | {1e3 * spreads[3]:.1f} |")
    add("")
    add("| Corner | Ratio | R (ohm) | Lowest input (V) | Lowest output (V) | Highest input (V) | Highest output (V) |")
    add("|---|---|---|---|---|---|---|")
    lowest, highest = math.inf, -math.inf
    for corner in CORNERS:
        edges, resistance = budget[corner]
        for ratio in RATIOS:
            low_in, low_out, high_in, high_out = edges[ratio]
            lowest, highest = min(lowest, low_out), max(highest, high_out)
            add(f"| {corner} | {ratio} | {resistance[ratio]:.1f} | {low_in:.4f} | {low_out:.4f} | {high_in:.4f} | "
                f"{high_out:.4f} |")
    add("")
    verdict = "inside" if WINDOW[0] <= lowest and highest <= WINDOW[1] else "outside"
    add(f"Over every corner the budget gives {lowest:.4f} to {highest:.4f} V, {verdict} the window of 1.35 to "
        f"2.5 V, with {1e3 * (lowest - WINDOW[0]):.0f} mV to spare at the bottom and "
        f"{1e3 * (WINDOW[1] - highest):.0f} mV at the top.")
    add("")
    add("## Model")
    add("")
    add("The real-number model (`model/rolling_ratio_model.sv`) runs the product's ratio logic with comparators at "
        "the trip bench's trips, an averaged power stage whose output resistance comes from the switches and flying "
        "capacitors of block runs through the two-phase RC formula, the plates' charge, the drivers' charge and the "
        f"sensing currents. `make model` takes them from block runs at typical. In {run}:")
    add("")
    add("| Ratio | Output resistance (ohm) | Equivalent switched capacitance (pF) | VDD current (uA) |")
    add("|---|---|---|---|")
    for key, ratio in (("3_2", "3/2"), ("1", "1"), ("2_3", "2/3"), ("1_2", "1/2")):
        add(f"| {ratio} | {model[f'rout_{key}_ohm']:.1f} | {model[f'csw_{key}_pf']:.2f} | {model[f'idd_{key}_ua']:.2f} |")
    add("")
    add(f"The trips are {model['trip_1v6_v']:.4f}, {model['trip_2v4_v']:.4f} and {model['trip_3v0_v']:.4f} V with "
        f"{model['hyst_1v6_mv']:.1f}, {model['hyst_2v4_mv']:.1f} and {model['hyst_3v0_mv']:.1f} mV of hysteresis, the "
        f"analog blocks settle in {model['settle_us']:.3f} us and the shifters and drivers take {model['drive_ns']:.1f} ns. "
        f"At 1.8 V and 200 uA the model gives {model['vout_model']:.4f} V against the transistors' "
        f"{model['vout_transistor']:.4f} V, a difference of {model['vout_difference_mv']:.2f} mV, and a wake-up of "
        f"{model['wake_model_us']:.3f} us.")
    add("")
    add("## Curves")
    add("")
    add("Output voltage and efficiency against the input, rising and falling through every trip, at 200 uA, at "
        "typical and at slow, 85 C. `make sweep` drew these plots on the extracted core, and `make sweep-doc` copied "
        "them here; the README's input sweep section names their runs (S and T).")
    add("")
    for name in sorted(glob.glob(os.path.join(ROOT, "doc", "sweep_*.png"))):
        add(f"![{os.path.basename(name)}]({os.path.basename(name)})")
        add("")
    add(f"Wake-up at typical and 1.8 V, from the wake run of {run} (extracted core):")
    add("")
    add(f"![wake-up]({os.path.basename(png)})")
    add("")
    add("## Layout")
    add("")
    add(f"The drawn core `power_core` (power stage, drivers, S5 shifter, gate-drive rail and the two capacitor "
        f"arrays) measures {area}.")
    add("")
    add("![power_core](power_core.png)")
    add("")
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet: wrote {out} and {png}")


def core_area():
    path = os.path.join(ROOT, "build", "layout", "magic.log")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run make layout first")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"power_core: ([\d.]+) x ([\d.]+) um, (\d+) um2", line)
            if match:
                return f"{match.group(1)} x {match.group(2)} um ({int(match.group(3)) / 1e6:.3f} mm2)"
    raise DatasheetError(f"{path} gives no size of power_core")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off run")
    parser.add_argument("--report", default="build/signoff/rolling_ratio")
    parser.add_argument("--run", default="")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--png", default="doc/wake_typ.png")
    arguments = parser.parse_args()
    run = arguments.run
    if not run:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
        run = f"the `signoff run` in {arguments.report} (commit {commit.stdout.strip() or 'unknown'})"
    print(f"datasheet: reading {arguments.report}")
    try:
        write(arguments.report, run, arguments.out, arguments.png)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
