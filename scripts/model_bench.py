#!/usr/bin/env python3
"""Model of the converter from block runs"""

# Every parameter of the model comes from a block run at the row's corner,
# never from the converter at the row's input:
#
#   R(M)          two-phase RC formula of the flying capacitors and the switch
#                 on-resistances (model_switch, the extracted core)
#   Cpin, Cpout   the plates' parasitic capacitance times each ratio's swing,
#                 the charge that they take from VIN and VOUT each period
#                 (model_switch, AC run)
#   Cdrive        charge that the shifters and drivers take from VHI each
#                 period, over VHI (model_switch)
#   Gin, Gout     currents of the divider and the output monitor from VIN and
#                 VOUT (model_sense)
#   Idd           VDD current of the sensing, the clock generator, the logic
#                 buffers and the shifters (model_sense, model_switch)
#   trips         rising trips and hysteresis (trip)
#   settle_ns     the sensing path's settling after EN (model_sense)
#   drive_ns      clock generator delay plus buffer, shifter and driver delay
#                 to the first closing of S1 (model_switch)
#
# The converter bench at the row's input is the comparison: output voltage,
# output resistance as it defines it, its slope between the two output
# levels, and input power. At the specification's agreement input the wake
# bench is compared with the model's wake-up as well, and the block runs of
# all four ratios are made, so that the model is complete there.

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import record
import settled
from record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = 1.0e6
AGREEMENT_VIN = 1.8
BLOCK_INPUTS = {0: 1.3, 1: 1.8, 2: 2.6, 3: 3.2}
RATIO_NAMES = {0: "3_2", 1: "1", 2: "2_3", 3: "1_2"}
TRIP_NAMES = {1: "1v6", 2: "2v4", 3: "3v0"}
PLATES = ["t1", "b1", "t2", "b2"]
MODEL_SOURCES = ["model/rolling_ratio_model_tb.sv", "model/rolling_ratio_model.sv", "rtl/ratio_fsm.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")

# Closed switches of each phase, by the plate whose source carries their
# current and the sign of that current (+ into the plate's source)
PLATE_SWITCHES = {
    0: {"a": [("t1", 1, +1), ("b1", 5, -1), ("t2", 5, +1), ("b2", 9, -1)],
        "b": [("t1", 3, -1), ("b1", 10, +1), ("t2", 4, -1), ("b2", 11, +1)]},
    2: {"a": [("t1", 1, +1), ("b1", 6, -1), ("t2", 2, +1), ("b2", 7, -1)],
        "b": [("t1", 3, -1), ("b1", 5, +1), ("t2", 5, -1), ("b2", 9, +1)]},
    3: {"a": [("t1", 1, +1), ("b1", 6, -1), ("t2", 2, +1), ("b2", 7, -1)],
        "b": [("t1", 3, -1), ("b1", 8, +1), ("t2", 4, -1), ("b2", 9, +1)]},
}

# Charge-transfer loops of each phase: a series loop holds both capacitors,
# a parallel phase one loop for each capacitor
LOOPS = {
    0: {"a": ("series", [1, 5, 9]), "b": ("parallel", {1: [10, 3], 2: [11, 4]})},
    2: {"a": ("parallel", {1: [1, 6], 2: [2, 7]}), "b": ("series", [3, 5, 9])},
    3: {"a": ("parallel", {1: [1, 6], 2: [2, 7]}), "b": ("parallel", {1: [3, 8], 2: [4, 9]})},
}

# Charge that each capacitor carries for a unit of output charge
MULTIPLIER = {0: 1.0 / 2.0, 2: 1.0 / 3.0, 3: 1.0 / 4.0}

# Rail that lifts each plate to its higher level, directly or through its
# flying capacitor: in 3/2 the bottom plates rise on VIN and the top plates
# on VOUT, in 2/3 and 1/2 the reverse
LIFT = {0: {"t1": "out", "b1": "in", "t2": "out", "b2": "in"},
        2: {"t1": "in", "b1": "out", "t2": "in", "b2": "out"},
        3: {"t1": "in", "b1": "out", "t2": "in", "b2": "out"}}


class FitError(Exception):
    pass


def ratio_code(vin):
    return 0 if vin < 1.6 else 1 if vin < 2.4 else 2 if vin < 3.0 else 3


def figures_in(text):
    """Every 'name = number' line of a log, the last value of each name"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def needed(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{source}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


# Deck assembly
def header_lines(header_path, vin, iload):
    """The corner's header with the operating point of this run in place of its own"""
    with open(header_path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    kept = [line for line in lines if not re.match(r"\s*\.param\s+(vin|iload)\s*=", line, re.I)]
    return kept + [f".param vin={vin:.6g}", f".param iload={iload:.6g}"]


def bench_lines(deck):
    """A bench deck with the project's banks inlined and the drawn core left to the netlist"""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = [line.rstrip("\n") for line in handle]
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if not match:
            body.append(line.replace("$ROOT", ROOT))
            continue
        if match.group(1) == "spice/power_core.spice":
            continue
        with open(os.path.join(ROOT, match.group(1))) as handle:
            body += [text.rstrip("\n").replace("$ROOT", ROOT) for text in handle]
    return lines[0], body


def run_deck(name, deck, vin, iload):
    """Write and run one deck in its own folder; returns the folder, the log and its CPU seconds"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    title, body = bench_lines(deck)

    # Link the logic into the folder under a lower-case name
    # ngspice lower-cases the netlist, sim_args too, so a path with capitals
    # in it never reaches Icarus and the logic's outputs stay low.
    logic = os.path.join(ROOT, "build", "rtl", "ratio_fsm.vvp")
    if any(logic in line for line in body):
        link = os.path.join(folder, "ratio_fsm_logic.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(logic, link)
        body = [line.replace(logic, "ratio_fsm_logic.vvp") for line in body]
    text = [title] + header_lines(os.environ["SIGNOFF_HEADER"], vin, iload)
    text += [f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"model: {name} running ({deck}, VIN {vin} V)", flush=True)

    # Reap the run itself, so that its own CPU time is known
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as handle:
        log = handle.read()
    seconds = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise FitError(f"{name}: ngspice exited with {process.returncode}")
    print(f"model: {name} done in {seconds:.1f} CPU s", flush=True)
    return folder, log, seconds


# Switch resistances
def switch_resistances(code, found):
    """On-resistance of every closed switch, dv over its plate source's current

    Ratio 1 closes S1 to S4 in both phases with both top plates held dv below
    VIN and VOUT 2 dv below VIN, so VIN feeds S1 and S2 and VOUT takes S3 and
    S4, each pair alike.
    """
    dv = needed(found, ["hold_dv_v"], "switch run")[0]
    if not 0.0 < dv < 0.2:
        raise FitError(f"switch run: test voltage of {dv} V")
    if code == 1:
        into_vin, into_vout = needed(found, ["ia_vin", "ia_vout"], "switch run")
        if into_vin >= 0.0 or into_vout <= 0.0:
            raise FitError("switch run: ratio 1 current runs the wrong way")
        top_in, top_out = 2.0 * dv / -into_vin, 2.0 * dv / into_vout
        return {1: top_in, 2: top_in, 3: top_out, 4: top_out}
    readings = {}
    for phase, table in PLATE_SWITCHES[code].items():
        for plate, switch, sign in table:
            current = sign * needed(found, [f"i{phase}_{plate}"], "switch run")[0]
            if current <= 0.0:
                raise FitError(f"switch run: S{switch} current on {plate} in phase {phase} runs the wrong way")
            readings.setdefault(switch, []).append(dv / current)
    resistances = {}
    for switch, values in readings.items():
        if max(values) > 1.02 * min(values):
            raise FitError(f"switch run: S{switch} reads {min(values):.2f} and {max(values):.2f} ohm on its two plates")
        resistances[switch] = sum(values) / len(values)
    return resistances


# Output resistance
def settling_factor(period_a, tau_a, period_b, tau_b):
    """Ratio of a capacitor's output resistance to its slow-switching limit

    A capacitor that settles through tau_a for period_a and tau_b for period_b
    moves (1 - ka)(1 - kb) / (1 - ka kb) of the full charge each period, with
    k = exp(-period / tau). The factor is 1 when both phases settle and
    tends to (tau_a / period_a + tau_b / period_b) when neither does.
    """
    for value in (period_a, tau_a, period_b, tau_b):
        if not value > 0.0:
            raise FitError(f"phase time or time constant of {value} s")
    k_a, k_b = math.exp(-period_a / tau_a), math.exp(-period_b / tau_b)
    return (1.0 - k_a * k_b) / ((1.0 - k_a) * (1.0 - k_b))


def output_resistance(code, resistance, c1, c2, period_a, period_b, frequency):
    """Two-phase series-parallel output resistance of one ratio

    Each capacitor contributes a^2 / (C f) times its settling factor, where a
    is its charge for a unit of output charge. A series loop charges both
    capacitors through one path, with the time constant of the pair.
    """
    if code == 1:
        return 1.0 / (1.0 / (resistance[1] + resistance[3]) + 1.0 / (resistance[2] + resistance[4]))
    if not (c1 > 0.0 and c2 > 0.0):
        raise FitError(f"flying capacitors of {c1} and {c2} F")
    capacitance = {1: c1, 2: c2}
    series = c1 * c2 / (c1 + c2)
    taus = {1: {}, 2: {}}
    for phase, (kind, switches) in LOOPS[code].items():
        for cap in (1, 2):
            if kind == "series":
                taus[cap][phase] = sum(resistance[s] for s in switches) * series
            else:
                taus[cap][phase] = sum(resistance[s] for s in switches[cap]) * capacitance[cap]
    total = 0.0
    for cap in (1, 2):
        factor = settling_factor(period_a, taus[cap]["a"], period_b, taus[cap]["b"])
        total += MULTIPLIER[code] ** 2 * factor / (capacitance[cap] * frequency)
    return total


# Plate capacitances
def capacitance_matrix(found):
    """Maxwell capacitance matrix of the four plates from the AC runs"""
    matrix = [[needed(found, [f"cap_{row}_{column}"], "switch run")[0] for column in PLATES] for row in PLATES]
    for i in range(4):
        if matrix[i][i] <= 0.0:
            raise FitError(f"switch run: plate {PLATES[i]} has {matrix[i][i]} F to its surroundings")
        for j in range(i):
            scale = max(abs(matrix[i][j]), abs(matrix[j][i]), 1e-15)
            if abs(matrix[i][j] - matrix[j][i]) > 0.02 * scale:
                raise FitError(f"switch run: plates {PLATES[i]} and {PLATES[j]} couple unequally")
    return matrix


def flying_capacitances(matrix):
    return -matrix[0][1], -matrix[2][3]


def plate_levels(code, vin):
    """Ideal plate voltages (T1, B1, T2, B2) in phase A and phase B"""
    vout = settled.RATIOS[code] * vin
    if code == 0:
        return [vin, vin / 2, vin / 2, 0.0], [vout, vin, vout, vin]
    if code == 2:
        return [vin, vout, vin, vout], [vout, vout / 2, vout / 2, 0.0]
    if code == 3:
        return [vin, vout, vin, vout], [vout, 0.0, vout, 0.0]
    raise FitError(f"ratio code {code} has no plate swing")


def plate_capacitances(code, matrix, vin):
    """Charge per period that the plates' parasitics take from VIN and VOUT, over each rail

    The flying capacitors' own coupling is left out, since the output
    resistance carries it. Each plate's charge is taken from the rail that
    lifts it.
    """
    c1, c2 = flying_capacitances(matrix)
    parasitic = [row[:] for row in matrix]
    for top, bottom, fly in ((0, 1, c1), (2, 3, c2)):
        parasitic[top][top] -= fly
        parasitic[bottom][bottom] -= fly
        parasitic[top][bottom] += fly
        parasitic[bottom][top] += fly
    low, high = plate_levels(code, vin)
    swing = [b - a for a, b in zip(low, high)]
    charge = [sum(parasitic[i][j] * swing[j] for j in range(4)) for i in range(4)]
    taken = {"in": 0.0, "out": 0.0}
    for i, plate in enumerate(PLATES):
        if swing[i] != 0.0:
            taken[LIFT[code][plate]] += charge[i] if swing[i] > 0.0 else -charge[i]
    vout = settled.RATIOS[code] * vin
    return taken["in"] / vin, taken["out"] / vout


# Block runs of one ratio
def fit_switch(code, found):
    """Output resistance of one ratio from the core's switch run"""
    hold_code, hold_vin, hold_vout = needed(found, ["hold_code", "hold_vin_v", "hold_vout_v"], "switch run")
    if round(hold_code) != code:
        raise FitError(f"switch run held ratio code {hold_code:.0f}, expected {code}")
    resistance = switch_resistances(code, found)
    matrix = capacitance_matrix(found)
    c1, c2 = flying_capacitances(matrix)
    period_a, period_b = [1e-9 * value for value in needed(found, ["phase_a_ns", "phase_b_ns"], "switch run")]
    if not (0.3e-6 < period_a < 0.5e-6 and 0.3e-6 < period_b < 0.5e-6):
        raise FitError(f"switch run: phases of {period_a} and {period_b} s")
    rout = output_resistance(code, resistance, c1, c2, period_a, period_b, FREQUENCY)
    return {"rout": rout, "resistance": resistance, "matrix": matrix, "c1": c1, "c2": c2,
            "vin": hold_vin, "vout": hold_vout}


def fit_blocks(code, switch_log, sense_log, vdd):
    """Model parameters of one ratio from its switch and sense runs"""
    found = figures_in(switch_log)
    switch = fit_switch(code, found)
    resistance, matrix, c1, c2 = switch["resistance"], switch["matrix"], switch["c1"], switch["c2"]
    rout, hold_vin, hold_vout = switch["rout"], switch["vin"], switch["vout"]
    if code == 1:
        plate_in, plate_out = 0.0, 0.0
    else:
        plate_in, plate_out = plate_capacitances(code, matrix, hold_vin)
    q_vhi, q_vdd, q_logic, q_clock, rail = needed(found, ["q_vhi", "q_vdd", "q_vddl", "q_vddc", "vrail_v"], "switch run")
    drive = -q_vhi / rail
    for name, charge in (("VHI", q_vhi), ("VDD", q_vdd), ("logic VDD", q_logic), ("clock VDD", q_clock)):
        if charge > 1e-14:
            raise FitError(f"switch run: {name} takes back {charge:.3g} C a period")
    timing = needed(found, ["drive_delay_ns", "clock_delay_ns"], "switch run")
    if not all(0.0 < value < 200.0 for value in timing):
        raise FitError(f"switch run: delays of {timing[0]:.1f} and {timing[1]:.1f} ns")

    sensed = figures_in(sense_log)
    sense_code, sense_vin, sense_vout = needed(sensed, ["hold_code", "hold_vin_v", "hold_vout_v"], "sense run")
    if round(sense_code) != code or abs(sense_vin - hold_vin) > 1e-6:
        raise FitError(f"sense run held code {sense_code:.0f} at {sense_vin} V, expected {code} at {hold_vin} V")
    states = needed(sensed, ["cmp1_final", "cmp2_final", "cmp3_final", "cmpo_final"], "sense run")
    expected = [code >= 1, code >= 2, code >= 3, code == 0]
    if [round(state) for state in states] != [int(flag) for flag in expected]:
        raise FitError(f"sense run: comparators and monitor ended at {states}, expected {expected}")
    into_vin, into_vout, into_vdd, reference_ns, decide_ns = needed(
        sensed, ["sense_vin_ua", "sense_vout_ua", "sense_vdd_ua", "ref_settle_ns", "decide_ns"], "sense run")
    if min(into_vin, into_vout, into_vdd) < 0.0:
        raise FitError("sense run: a supply current runs backwards")
    idd = 1e-6 * into_vdd - (q_vdd + q_logic + q_clock) * FREQUENCY
    return {
        "rout": rout,
        "resistance": resistance,
        "c1": c1,
        "c2": c2,
        "cpin": plate_in,
        "cpout": plate_out,
        "cdrive": drive,
        "gin": 1e-6 * into_vin / sense_vin,
        "gout": 1e-6 * into_vout / sense_vout,
        "idd": idd,
        "sense_in": 1e-6 * into_vin,
        "sense_out": 1e-6 * into_vout,
        "drive_ns": timing[0] + timing[1],
        "settle_ns": max(reference_ns, decide_ns),
        "vin": hold_vin,
        "vout": hold_vout,
        "rail": rail,
        "vdd": vdd,
    }


def switched_capacitance(code, block):
    """VIN-side power beyond the ideal transfer at the block's operating point, as a capacitance on VHI"""
    vin, vout, rail = block["vin"], block["vout"], block["rail"]
    drive = block["cdrive"] * rail * FREQUENCY
    rail_out = vout > vin
    beyond = (settled.RATIOS[code] * (block["cpout"] * vout * FREQUENCY + block["gout"] * vout
                                      + (drive if rail_out else 0.0))
              + block["cpin"] * vin * FREQUENCY + block["gin"] * vin + (0.0 if rail_out else drive))
    return beyond * vin / (FREQUENCY * rail * rail)


# Trips
def fit_trips(log):
    names = [f"{edge}_{TRIP_NAMES[k]}" for k in (1, 2, 3) for edge in ("rise", "fall")]
    values = dict(zip(names, needed(figures_in(log), names, "trip bench")))
    trips = {}
    for k in (1, 2, 3):
        rise, fall = values[f"rise_{TRIP_NAMES[k]}"], values[f"fall_{TRIP_NAMES[k]}"]
        if not 0.0 < rise - fall < 0.2:
            raise FitError(f"trip {TRIP_NAMES[k]}: hysteresis of {1e3 * (rise - fall):.1f} mV is not a hysteresis")
        trips[k] = (rise, rise - fall)
    return trips


# Converter comparison
def converter_windows(folder):
    table = record.read(os.path.join(folder, "record.txt"), settled.COLUMNS)
    return [settled.measure_window(table, *settled.window(table, number)) for number in (1, 2)]


def converter_figures(first, second):
    """The converter bench's settled figures, its input power and the slope between its output levels"""
    figures = settled.settle(first, second)
    if "efficiency_pct" not in figures:
        raise FitError("converter run has no load, so no efficiency")
    share = -first["inet"] / (second["inet"] - first["inet"])

    def at_zero(name):
        return first[name] + share * (second[name] - first[name])

    iin = at_zero("iin")
    figures["input_w"] = at_zero("p_in") + (figures["vin_pin"] - at_zero("vin")) * iin
    iconv = [w["inet"] + w["iload"] for w in (first, second)]
    if iconv[1] == iconv[0]:
        raise FitError("equal converter current at both output levels")
    slope = -(second["deficit"] - first["deficit"]) / (iconv[1] - iconv[0])
    if slope <= 0.0:
        raise FitError(f"output resistance slope of {slope:.1f} ohm is not positive")
    figures["slope_ohm"] = slope
    return figures


def wake_comparison(transistor, model):
    """Worst wake-up of the three EN placements, transistors and model, in us"""
    if len(transistor) != 3 or len(model) != 3:
        raise FitError("a wake-up needs all three EN placements")
    if min(transistor + model) <= 0.0:
        raise FitError(f"wake-up of {min(transistor + model)} us")
    return max(transistor), max(model)


def relative_error_pct(model, transistor):
    if not transistor > 0.0:
        raise FitError(f"transistor figure of {transistor} to compare with")
    return 100.0 * (model - transistor) / transistor


# Model runs
def run_model(vvp, parameters, mode, vin, iload, vdd):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+mode={mode}", f"+vin={vin:.6g}", f"+iload={iload:.6g}", f"+vdd={vdd:.6g}"]
    result = subprocess.run(["vvp", "-n", vvp] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError(f"model {mode} run failed: {result.stdout}{result.stderr}")
    print(result.stdout.strip(), flush=True)
    return figures_in(result.stdout)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VIN", "SIGNOFF_ILOAD", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise FitError(f"{name} is not set")
    vin = float(os.environ["SIGNOFF_VIN"])
    iload = float(os.environ["SIGNOFF_ILOAD"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        compare = {0.0: "0", 1.0: "1"}[float(os.environ.get("SIGNOFF_COMPARE", "1"))]
    except (KeyError, ValueError):
        raise FitError(f"compare must be 0 or 1, not {os.environ['SIGNOFF_COMPARE']}")
    code = ratio_code(vin)
    agreement = abs(vin - AGREEMENT_VIN) < 1e-9 and compare == "1"
    inputs = dict(BLOCK_INPUTS) if agreement else {}
    inputs[code] = vin

    # Run the block runs, and the converter and trip bench to compare with
    jobs = {}
    if compare == "1":
        jobs["converter"] = ("benches/converter.sp", vin, iload)
        jobs["trip"] = ("benches/trip.sp", vin, iload)
    if agreement:
        jobs["wake"] = ("benches/wake.sp", vin, iload)
    for c, block_vin in inputs.items():
        jobs[f"switch_{RATIO_NAMES[c]}"] = ("benches/model_switch.sp", block_vin, iload)
        if compare == "1":
            jobs[f"sense_{RATIO_NAMES[c]}"] = ("benches/model_sense.sp", block_vin, iload)
    workers = int(os.environ.get("MODEL_JOBS", "2"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, *job) for name, job in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}
    cpu_minutes = sum(run[2] for run in runs.values()) / 60.0

    # Take the output resistance alone from the core's switch run
    if compare == "0":
        found = figures_in(runs[f"switch_{RATIO_NAMES[code]}"][1])
        block = fit_switch(code, found)
        print(f"rout_{RATIO_NAMES[code]}_ohm = {block['rout']:.6g}")
        print(f"fly_c1_pf = {1e12 * block['c1']:.6g}")
        print(f"fly_c2_pf = {1e12 * block['c2']:.6g}")
        for switch, value in sorted(block["resistance"].items()):
            print(f"s{switch}_ohm = {value:.6g}")
        print(f"runs_cpu_min = {cpu_minutes:.4g}")
        return

    # Fit each ratio from its block runs
    blocks = {}
    parameters = {}
    for c in sorted(inputs):
        name = RATIO_NAMES[c]
        block = fit_blocks(c, runs[f"switch_{name}"][1], runs[f"sense_{name}"][1], vdd)
        blocks[c] = block
        for key in ("rout", "cpin", "cpout", "cdrive", "gin", "gout", "idd"):
            parameters[f"{key}{c}"] = block[key]
        switches = ", ".join(f"S{s} {r:.1f}" for s, r in sorted(block["resistance"].items()))
        print(f"model: ratio {name} at {block['vin']} V: {switches} ohm; C1 {1e12 * block['c1']:.1f} pF, "
              f"C2 {1e12 * block['c2']:.1f} pF; R {block['rout']:.2f} ohm", flush=True)

    # Fit the trips and take the timing of the row's own ratio
    trips = fit_trips(runs["trip"][1])
    for k, (rise, hysteresis) in trips.items():
        parameters[f"rise{k}"] = rise
        parameters[f"hyst{k}"] = hysteresis
    parameters["settle_ns"] = blocks[code]["settle_ns"]
    parameters["drive_ns"] = blocks[code]["drive_ns"]
    parameters["frequency"] = FREQUENCY

    # Read the converter at the row's input
    try:
        first, second = converter_windows(runs["converter"][0])
        transistor = converter_figures(first, second)
    except (RecordError, settled.OffPoint) as error:
        raise FitError(f"converter: {error}")

    # Compile and run the model at the converter's pin
    vvp = os.path.join(os.environ["SIGNOFF_DIR"], "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FitError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    model = run_model(vvp, parameters, "settle", transistor["vin_pin"], iload, vdd)
    model_vout, model_pin, model_code, model_efficiency, model_input_uw = needed(
        model, ["model_vout", "model_vin_pin", "model_ratio_code", "model_efficiency_pct", "model_input_uw"],
        "model settle run")
    if round(model_code) != code:
        raise FitError(f"model settled in code {model_code:.0f}, expected {code}")
    if not 0.0 < model_efficiency < 100.0:
        raise FitError(f"model efficiency of {model_efficiency:.2f} % is outside 0 to 100 %")
    ratio = settled.RATIOS[code]
    model_rout = (ratio * model_pin - model_vout) / iload
    model_input = 1e-6 * model_input_uw

    # Report the parameters
    for c, block in sorted(blocks.items()):
        key = RATIO_NAMES[c]
        print(f"rout_{key}_ohm = {block['rout']:.6g}")
        print(f"csw_{key}_pf = {1e12 * switched_capacitance(c, block):.6g}")
        print(f"idd_{key}_ua = {1e6 * block['idd']:.6g}")
    block = blocks[code]
    print(f"fly_c1_pf = {1e12 * block['c1']:.6g}")
    print(f"fly_c2_pf = {1e12 * block['c2']:.6g}")
    for switch, value in sorted(block["resistance"].items()):
        print(f"s{switch}_ohm = {value:.6g}")
    print(f"plate_in_pf = {1e12 * block['cpin']:.6g}")
    print(f"plate_out_pf = {1e12 * block['cpout']:.6g}")
    print(f"drive_pc = {1e12 * block['cdrive'] * block['rail']:.6g}")
    print(f"sense_vin_ua = {1e6 * block['sense_in']:.6g}")
    print(f"sense_vout_ua = {1e6 * block['sense_out']:.6g}")
    for k in (1, 2, 3):
        print(f"trip_{TRIP_NAMES[k]}_v = {parameters[f'rise{k}']:.6g}")
        print(f"hyst_{TRIP_NAMES[k]}_mv = {1e3 * parameters[f'hyst{k}']:.6g}")
    print(f"settle_us = {parameters['settle_ns'] / 1e3:.6g}")
    print(f"drive_ns = {parameters['drive_ns']:.6g}")

    # Report the comparison with the converter
    print(f"vout_transistor = {transistor['vout']:.6g}")
    print(f"vout_model = {model_vout:.6g}")
    print(f"vout_difference_mv = {1e3 * (model_vout - transistor['vout']):.6g}")
    print(f"vout_error_mv = {1e3 * abs(model_vout - transistor['vout']):.6g}")
    print(f"rout_transistor_ohm = {transistor['rout_ohm']:.6g}")
    print(f"rout_model_ohm = {model_rout:.6g}")
    print(f"rout_error_pct = {abs(relative_error_pct(model_rout, transistor['rout_ohm'])):.6g}")
    print(f"slope_transistor_ohm = {transistor['slope_ohm']:.6g}")
    print(f"slope_model_ohm = {block['rout']:.6g}")
    print(f"slope_difference_pct = {relative_error_pct(block['rout'], transistor['slope_ohm']):.6g}")
    print(f"input_transistor_uw = {1e6 * transistor['input_w']:.6g}")
    print(f"input_model_uw = {1e6 * model_input:.6g}")
    print(f"input_error_pct = {abs(relative_error_pct(model_input, transistor['input_w'])):.6g}")
    print(f"efficiency_transistor_pct = {transistor['efficiency_pct']:.6g}")
    print(f"efficiency_model_pct = {model_efficiency:.6g}")

    # Compare the wake-up at the agreement input
    if agreement:
        wake = needed(figures_in(runs["wake"][1]), ["wake1", "wake2", "wake3"], "wake bench")
        woken = needed(run_model(vvp, parameters, "wake", vin, iload, vdd),
                       ["model_wake1_us", "model_wake2_us", "model_wake3_us"], "model wake run")
        transistor_wake, model_wake = wake_comparison(wake, woken)
        print(f"wake_transistor_us = {transistor_wake:.6g}")
        print(f"wake_model_us = {model_wake:.6g}")
        print(f"wake_difference_ns = {1e3 * (model_wake - transistor_wake):.6g}")
    print(f"runs_cpu_min = {cpu_minutes:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, RecordError, settled.OffPoint) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
