#!/usr/bin/env python3
"""Model fit and agreement"""

# The bench runs the transistor benches that the model's parameters come
# from, at the row's corner and in its own folder: the converter at one
# input in each ratio (1.3, 1.8, 2.6 and 3.2 V, the row's input in its own
# ratio), the trip bench and the wake bench at the row's input. It fits
#
#   R(M)   = -(deficit2 - deficit1) / (iconv2 - iconv1), deficit = VOUT - M VIN,
#            from the two output levels of the converter run, iconv = load + net
#            output current, so R is a slope and not the settled point itself
#   Csw(M) = (P_VIN - M VIN ILOAD) / (f VHI^2), the VIN side's loss beyond the
#            ideal transfer at the settled point
#   Idd(M) = P_VDD / VDD at the settled point
#   trips  = rising edges, hysteresis = rising less falling edge
#   settle = the reference's settling from the wake bench
#   drive  = transistor wake-up less the model's with no driver delay, for
#            the worse EN placement
#
# and then runs the model in Icarus at the row's input and load. The model's
# output is M VIN - R(M) ILOAD through its own source and output capacitor,
# so vout_error_mv is the offset of the transistors' output at no load from
# the straight line through the two output levels.

import concurrent.futures
import os
import re
import subprocess
import sys

import record
import settled
from record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = 1.0e6
FIT_INPUTS = {0: 1.3, 1: 1.8, 2: 2.6, 3: 3.2}
RATIO_NAMES = {0: "3_2", 1: "1", 2: "2_3", 3: "1_2"}
TRIP_NAMES = {1: "1v6", 2: "2v4", 3: "3v0"}
MODEL_SOURCES = ["model/rolling_ratio_model_tb.sv", "model/rolling_ratio_model.sv", "rtl/ratio_fsm.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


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
    """Write and run one deck in its own folder; returns the folder and the log"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    title, body = bench_lines(deck)
    text = [title] + header_lines(os.environ["SIGNOFF_HEADER"], vin, iload)
    text += [f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"model: {name} running ({deck}, VIN {vin} V)", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exited with {result.returncode}")
    print(f"model: {name} done", flush=True)
    return folder, log


# Converter fit
def fit_converter(first, second, ratio, vdd):
    """Output resistance, switched capacitance and VDD current of one ratio

    first and second are measured windows (settled.measure_window) with the
    VDD power (p_vdd) and mean rail (vhi) added.
    """
    figures = settled.settle(first, second)
    iconv = [w["inet"] + w["iload"] for w in (first, second)]
    if iconv[1] == iconv[0]:
        raise FitError("equal converter current at both output levels")
    rout = -(second["deficit"] - first["deficit"]) / (iconv[1] - iconv[0])
    if rout <= 0.0:
        raise FitError(f"output resistance of {rout:.1f} ohm is not positive")
    share = -first["inet"] / (second["inet"] - first["inet"])

    def at_zero(name):
        return first[name] + share * (second[name] - first[name])

    vin, vout, iload = figures["vin_pin"], figures["vout"], at_zero("iload")
    p_total = vout * iload / (figures["efficiency_pct"] / 100.0)
    p_vdd = at_zero("p_vdd")
    p_vin = p_total - p_vdd
    vhi = at_zero("vhi_mean")
    switched = (p_vin - ratio * vin * iload) / (FREQUENCY * vhi * vhi)
    return {
        "rout": rout,
        "csw": switched,
        "idd": p_vdd / vdd,
        "vout": vout,
        "vin_pin": vin,
        "efficiency_pct": figures["efficiency_pct"],
    }


def converter_windows(folder):
    table = record.read(os.path.join(folder, "record.txt"), settled.COLUMNS)
    windows = []
    for number in (1, 2):
        start, end = settled.window(table, number)
        w = settled.measure_window(table, start, end)
        span = end - start
        vdd_power = [-v * i for v, i in zip(table["vdd"], table["i(vvdd)"])]
        w["p_vdd"] = record.integral(table["time"], vdd_power, start, end) / span
        w["vhi_mean"] = record.integral(table["time"], table["vhi"], start, end) / span
        windows.append(w)
    return windows


# Trip and wake fit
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


def fit_drive(transistor, model):
    """Driver delay in ns from the worse EN placement, with the other as a check"""
    worse = 0 if transistor[0] >= transistor[1] else 1
    drive = 1.0e3 * (transistor[worse] - model[worse])
    if not 0.0 <= drive < 500.0:
        raise FitError(f"driver delay of {drive:.1f} ns is outside 0 to 500 ns")
    return drive, 1.0e3 * (transistor[1 - worse] - model[1 - worse] - drive / 1.0e3)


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
    code = ratio_code(vin)
    inputs = dict(FIT_INPUTS)
    inputs[code] = vin

    # Run the transistor benches
    jobs = {f"converter_{RATIO_NAMES[c]}": ("benches/converter.sp", inputs[c], iload) for c in range(4)}
    jobs["trip"] = ("benches/trip.sp", vin, iload)
    jobs["wake"] = ("benches/wake.sp", vin, iload)
    workers = int(os.environ.get("MODEL_JOBS", "2"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, *job) for name, job in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}

    # Fit the converter in each ratio
    parameters = {}
    reference = None
    for c in range(4):
        name = f"converter_{RATIO_NAMES[c]}"
        try:
            first, second = converter_windows(runs[name][0])
            fit = fit_converter(first, second, settled.RATIOS[c], vdd)
        except (RecordError, settled.OffPoint) as error:
            raise FitError(f"{name}: {error}")
        parameters[f"rout{c}"] = fit["rout"]
        parameters[f"csw{c}"] = fit["csw"]
        parameters[f"idd{c}"] = fit["idd"]
        print(f"model: {name} at {fit['vin_pin']:.4f} V: R {fit['rout']:.2f} ohm, Csw {1e12 * fit['csw']:.2f} pF, "
              f"Idd {1e6 * fit['idd']:.2f} uA, output {fit['vout']:.5f} V", flush=True)
        if c == code:
            reference = fit

    # Fit the trips and the wake-up
    trips = fit_trips(runs["trip"][1])
    for k, (rise, hysteresis) in trips.items():
        parameters[f"rise{k}"] = rise
        parameters[f"hyst{k}"] = hysteresis
    wake = needed(figures_in(runs["wake"][1]), ["wake1", "wake2", "ref1", "ref2"], "wake bench")
    parameters["settle_ns"] = 1.0e3 * max(wake[2], wake[3])
    parameters["frequency"] = FREQUENCY

    # Compile and run the model
    vvp = os.path.join(os.environ["SIGNOFF_DIR"], "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FitError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    undriven = run_model(vvp, dict(parameters, drive_ns=0.0), "wake", vin, iload, vdd)
    model_wake = needed(undriven, ["model_wake1_us", "model_wake2_us"], "model wake run")
    parameters["drive_ns"], wake_check_ns = fit_drive(wake[:2], model_wake)
    woken = needed(run_model(vvp, parameters, "wake", vin, iload, vdd), ["model_wake_us"], "model wake run")
    model = run_model(vvp, parameters, "settle", reference["vin_pin"], iload, vdd)
    model_vout, model_code, model_efficiency = needed(
        model, ["model_vout", "model_ratio_code", "model_efficiency_pct"], "model settle run")
    if round(model_code) != code:
        raise FitError(f"model settled in code {model_code:.0f}, expected {code}")

    # Report
    for c in range(4):
        print(f"rout_{RATIO_NAMES[c]}_ohm = {parameters[f'rout{c}']:.6g}")
        print(f"csw_{RATIO_NAMES[c]}_pf = {1e12 * parameters[f'csw{c}']:.6g}")
        print(f"idd_{RATIO_NAMES[c]}_ua = {1e6 * parameters[f'idd{c}']:.6g}")
    for k in (1, 2, 3):
        print(f"trip_{TRIP_NAMES[k]}_v = {parameters[f'rise{k}']:.6g}")
        print(f"hyst_{TRIP_NAMES[k]}_mv = {1e3 * parameters[f'hyst{k}']:.6g}")
    print(f"settle_us = {parameters['settle_ns'] / 1e3:.6g}")
    print(f"drive_ns = {parameters['drive_ns']:.6g}")
    print(f"wake_model_us = {woken[0]:.6g}")
    print(f"wake_check_ns = {wake_check_ns:.6g}")
    print(f"vout_transistor = {reference['vout']:.6g}")
    print(f"vout_model = {model_vout:.6g}")
    print(f"vout_difference_mv = {1e3 * (model_vout - reference['vout']):.6g}")
    print(f"vout_error_mv = {1e3 * abs(model_vout - reference['vout']):.6g}")
    print(f"efficiency_transistor_pct = {reference['efficiency_pct']:.6g}")
    print(f"efficiency_model_pct = {model_efficiency:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, RecordError, settled.OffPoint) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
