#!/usr/bin/env python3
"""Input sweep of the whole converter

Generates sweep.csv, sweep_output.png and sweep_efficiency.png in the sweep's
folder. make sweep-doc copies the typical plots to doc/sweep_output_typ.png and
doc/sweep_efficiency_typ.png.
"""

import argparse
import csv
import glob
import os
import re
import resource
import subprocess
import sys
import threading
import time

BENCH = "sweep"
LOAD_A = 200e-6
WINDOW_V = (1.35, 2.5)
EFFICIENCY_MIN_PCT = 55.0
RATIO_NAMES = {1.5: "3/2", 1.0: "1", 0.66667: "2/3", 0.5: "1/2"}
FIELDS = ["direction", "pin_target_v", "pin_settled_v", "ratio", "vout_v", "efficiency_pct",
          "status", "reason", "run_folder"]


def number_list(text):
    return [float(word) for word in text.split(",")]


def points(args):
    """Pin targets of each direction, and the grid points that both directions share

    A grid point outside every hysteresis band (widened downwards by the margin)
    has one ratio whichever way the input came, so it is run once (rising) and
    listed under both directions. A point on a rising trip counts as above it.
    """
    count = int(round((args.high - args.low) / args.step))
    grid = [round(args.low + k * args.step, 4) for k in range(count + 1)]
    falling_trips = [trip - args.hysteresis for trip in args.trips]

    def in_band(pin):
        return any(fall - args.margin <= pin < trip
                   for trip, fall in zip(args.trips, falling_trips))

    edges_rising = [round(trip - args.margin, 4) for trip in args.trips]
    edges_falling = [round(fall + args.margin, 4) for fall in falling_trips]
    if args.both_ways:
        shared = []
        rising = sorted(set(grid + edges_rising))
        falling = sorted(set(grid + edges_falling))
    else:
        shared = [pin for pin in grid if not in_band(pin)]
        rising = sorted(set(grid + edges_rising))
        falling = sorted(set([pin for pin in grid if in_band(pin)] + edges_falling))
    return rising, falling, shared


def lines_by_pin(text):
    """signoff's result line of each point, after the colon, by pin target"""
    lines = {}
    pattern = re.compile(rf"^{BENCH} \S+ (.*?): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        where = dict(part.split("=", 1) for part in match[1].split() if "=" in part)
        try:
            lines[round(float(where["pin"]), 4)] = match[2]
        except (KeyError, ValueError):
            continue
    return lines


def folder_of(out, pin, rising):
    """Run folder of one point, found by its parameters in the folder name"""
    found = [path for path in glob.glob(os.path.join(out, "spec", BENCH, "*"))
             if f"_pin_{pin:g}_" in path + "_" and f"_rising_{rising:.1f}" in path]
    return found[0] if len(found) == 1 else ""


def reason_of(folder, line):
    """Why a run printed no figures, from its post script or signoff's line"""
    if folder:
        post = os.path.join(folder, "post.log")
        if os.path.exists(post):
            with open(post) as handle:
                for text in handle:
                    if text.startswith("settled:"):
                        return text.split(":", 1)[1].strip().removeprefix("no figures, ")
    if line:
        return line
    return "no line from signoff for this point"


def point_row(text, folder):
    """Table entry of one point from its signoff line, missing without all four figures"""
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", text))
    if all(name in figures for name in ("vout", "efficiency_pct", "vin_pin", "ratio")):
        return {"pin_settled_v": figures["vin_pin"], "ratio": figures["ratio"], "vout_v": figures["vout"],
                "efficiency_pct": figures["efficiency_pct"], "status": "ok", "reason": "", "run_folder": folder}
    return {"pin_settled_v": "", "ratio": "", "vout_v": "", "efficiency_pct": "",
            "status": "missing", "reason": reason_of(folder, text), "run_folder": folder}


def watch(out, total, label, done):
    """Print how many runs have finished until told to stop"""
    last = -1
    while not done.wait(30):
        finished = len(glob.glob(os.path.join(out, "spec", BENCH, "*", "post.log")))
        if finished != last:
            print(f"  {label}: {finished} of {total} runs finished", flush=True)
            last = finished


def simulate(args, label, rising, pins):
    """One signoff sim over the pins of one direction; figures by pin"""
    out = os.path.join(args.out, label)
    command = ["signoff", "sim", args.config, BENCH, "-j", str(args.jobs), "--out", out,
               "--at", f"iload={LOAD_A:g}", "--at", f"rising={rising}",
               "--at", "pin=" + ",".join(f"{pin:g}" for pin in pins)]
    for index, trip in enumerate(args.trips, start=1):
        command += ["--at", f"trip{index}={trip:g}"]
    command += ["--at", f"hyst={args.hysteresis:g}"] + args.signoff
    print(f"{label}: {len(pins)} runs, " + " ".join(command), flush=True)

    done = threading.Event()
    watcher = threading.Thread(target=watch, args=(out, len(pins), label, done), daemon=True)
    watcher.start()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    done.set()
    watcher.join()
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, f"{label}.log"), "w") as handle:
        handle.write(result.stdout)

    lines = lines_by_pin(result.stdout)
    if not lines:
        print(result.stdout[-2000:])
        print(f"{label}: signoff sim exited {result.returncode} and printed no line for a point")

    found = {}
    for pin in pins:
        text = lines.get(round(pin, 4), "")
        found[pin] = point_row(text, folder_of(out, pin, rising))
        row = found[pin]
        shown = f"vout {row['vout_v']} V, efficiency {row['efficiency_pct']} %" if row["status"] == "ok" \
            else f"missing, {row['reason']}"
        print(f"  {label} {pin:g} V: {shown}", flush=True)
    return found


def ratio_name(text):
    if not text:
        return ""
    value = float(text)
    for ratio, name in RATIO_NAMES.items():
        if abs(value - ratio) < 1e-3:
            return name
    return text


def run(args):
    start = time.time()
    rising, falling, shared = points(args)
    print(f"sweep of {args.low:g} to {args.high:g} V in {args.step:g} V steps, trips "
          + ", ".join(f"{trip:g}" for trip in args.trips) + f" V rising, hysteresis {args.hysteresis * 1e3:g} mV")
    print(f"{len(rising)} rising and {len(falling)} falling runs, {len(shared)} grid points shared "
          "by both directions", flush=True)

    results = {"rising": simulate(args, "rising", 1, rising)}
    results["falling"] = simulate(args, "falling", 0, falling) if falling else {}
    for pin in shared:
        results["falling"][pin] = dict(results["rising"][pin])

    # write the points
    rows = []
    for direction in ("rising", "falling"):
        for pin in sorted(results[direction]):
            row = {"direction": direction, "pin_target_v": f"{pin:g}"} | results[direction][pin]
            row["ratio"] = ratio_name(row["ratio"])
            rows.append(row)
    path = os.path.join(args.out, "sweep.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")

    title = args.title or os.path.basename(os.path.normpath(args.out))
    plot(rows, args.trips, args.hysteresis, title,
         os.path.join(args.out, "sweep_output.png"), os.path.join(args.out, "sweep_efficiency.png"))

    # report time and missing points
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep took {(time.time() - start) / 60:.1f} min of wall time and "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes")
    missing = [row for row in rows if row["status"] != "ok"]
    for row in missing:
        print(f"missing: {row['direction']} {row['pin_target_v']} V, {row['reason']}")
    if missing:
        print(f"error: {len(missing)} of {len(rows)} points are missing")
        return 1
    print(f"all {len(rows)} points measured")
    return 0


def replot(args):
    path = os.path.join(args.out, "sweep.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    if not rows or set(FIELDS) - set(rows[0]):
        print(f"sweep: {path} is not a sweep table", file=sys.stderr)
        return 1
    plot(rows, args.trips, args.hysteresis, args.title,
         os.path.join(args.out, "sweep_output.png"), os.path.join(args.out, "sweep_efficiency.png"))
    return 0 if all(row["status"] == "ok" for row in rows) else 1


def plot(rows, trips, hysteresis, title, output_png, efficiency_png):
    """Output and efficiency against the settled pin, both directions, limits drawn"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"rising": ("tab:blue", "^", "-"), "falling": ("tab:orange", "v", "--")}

    def draw(column, ylabel, limits, png):
        figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
        for direction, (color, marker, line) in styles.items():
            good = [row for row in rows if row["direction"] == direction and row["status"] == "ok"]
            good.sort(key=lambda row: float(row["pin_target_v"]))
            axes.plot([float(row["pin_settled_v"]) for row in good], [float(row[column]) for row in good],
                      color=color, marker=marker, linestyle=line, markersize=4, linewidth=1, label=direction)
        bottom, top = limits[0], limits[1]
        lost = [row for row in rows if row["status"] != "ok"]
        if lost:
            axes.plot([float(row["pin_target_v"]) for row in lost], [bottom + 0.02 * (top - bottom)] * len(lost),
                      "x", color="red", markersize=8, label="missing")
        for index, level in enumerate(limits[2]):
            axes.axhline(level, color="red", linewidth=1, label="specification" if index == 0 else None)
        for index, trip in enumerate(trips):
            axes.axvline(trip, color="gray", linewidth=0.8, linestyle=":",
                         label="rising trips" if index == 0 else None)
            axes.axvline(trip - hysteresis, color="gray", linewidth=0.8, linestyle="-.",
                         label="falling trips" if index == 0 else None)
        axes.set_ylim(bottom, top)
        axes.set_xlim(1.15, 3.35)
        axes.set_xlabel("VIN at the pin (V)")
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="best")
        figure.text(0.99, 0.01, "generated by scripts/sweep.py", fontsize=6, color="gray", ha="right")
        figure.tight_layout()
        figure.savefig(png)
        plt.close(figure)
        print(f"wrote {png}")

    draw("vout_v", "VOUT at 200 uA (V)", (1.2, 2.6, WINDOW_V), output_png)
    draw("efficiency_pct", "efficiency (%)", (40.0, 100.0, (EFFICIENCY_MIN_PCT,)), efficiency_png)


def main(argv):
    parser = argparse.ArgumentParser(description="input sweep of the whole converter")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--config", default="signoff/rolling_ratio.toml")
    parser.add_argument("--low", type=float, default=1.2)
    parser.add_argument("--high", type=float, default=3.3)
    parser.add_argument("--step", type=float, default=0.1)
    parser.add_argument("--trips", type=number_list, default=[1.6, 2.4, 3.0])
    parser.add_argument("--hysteresis", type=float, default=0.04)
    parser.add_argument("--margin", type=float, default=0.02)
    parser.add_argument("--both-ways", action="store_true", help="run every grid point in both directions")
    parser.add_argument("--title", default="")
    parser.add_argument("--replot", action="store_true", help="plot the folder's sweep.csv again and run nothing")
    parser.add_argument("signoff", nargs="*", help="signoff sim arguments for the corner, after --")

    args = parser.parse_args(argv[1:])
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.replot:
        return replot(args)
    return run(args)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
