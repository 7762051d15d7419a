# Datasheet plots

# Usage: build/venv/bin/python scripts/datasheet_plots.py [RUN] [--trim RUN] [--dnl RUN]
#        [--psrr RUN] [--settle RUN] [--corners tt,slow_cold,fast_hot] [--samples 20] [--out doc]
# Reads the data files that the trim, dnl, psrr and settle benches leave in a finished sign-off
# run (build/signoff/olidec by default) and draws the datasheet's plots, 800 by 500 pixels each.
# A bench's own run, such as one of 'signoff sim', can stand in for the whole run's.
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMIT_SHARE = 0.015
LIMIT_FLOOR = 0.001
UNIT_VOLTS = 1.0 / 4096
LARGEST_BYTES = 80_000
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path):
    if not path.is_file():
        fail(f"no file {show(path)}, so its bench has not run there with the current bench files")
    return path


def number(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{show(path)} holds '{text}', which is not a number")
    if not math.isfinite(value):
        fail(f"{show(path)} holds '{text}', which is not a finite number")
    return value


def table(path):
    """The rows of a CSV file, each a dict of column and text."""
    with open(need(path), newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        fail(f"{show(path)} holds no rows")
    return rows


def view(folder):
    """The view that a bench run simulated, from the head of its cells file."""
    head = need(folder / "cells.spice").read_text().splitlines()[:3]
    if any("olidec_core, extracted" in line for line in head):
        return "schematic chain with the extracted core"
    return "schematic"


RUN_NAME = None


def caption(views, run):
    views = sorted(set(views))
    if len(views) != 1:
        fail(f"the runs of {show(run)} simulated different views: {', '.join(views)}")
    return f"{views[0].capitalize()}, from {RUN_NAME or show(run)}"


def limit(ideal):
    return LIMIT_SHARE * abs(ideal) + LIMIT_FLOOR


def level_axis(axes, label):
    """A level axis that is linear within 10 mV of zero and logarithmic beyond."""
    ticks = [-1, -0.1, -0.01, 0, 0.01, 0.1, 1]
    axes.set_xscale("symlog", linthresh=1e-2)
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.set_xlim(-1.2, 1.2)
    axes.set_xlabel(label)


# Loaders, each reading one bench's files before anything is drawn

def load_trim(run, corners, samples):
    """Trimmed endpoints at each corner, and both states of every mismatch sample."""
    data = {"corners": {}, "samples": [], "views": []}
    for point in corners + [f"tt_sample_{sample}" for sample in range(1, samples + 1)]:
        folder = run / "spec" / "trim" / point
        path = folder / "trim_readings.csv"
        readings = {"untrimmed": {}, "trimmed": {}}
        for row in table(path):
            if row.get("state") not in readings:
                fail(f"{show(path)} has a row of state '{row.get('state')}'")
            word = int(number(row["word"], path))
            readings[row["state"]][word] = (number(row["ideal_v"], path), number(row["volts"], path))
        if len(readings["trimmed"]) != 32 or len(readings["untrimmed"]) != 6:
            fail(f"{show(path)} holds {len(readings['trimmed'])} trimmed and {len(readings['untrimmed'])} untrimmed words, not 32 and 6")
        data["views"].append(view(folder))
        if point in corners:
            data["corners"][point] = readings
        else:
            data["samples"].append(readings)
    return data


def load_dnl(run, corners):
    """Each corner's steps, and the corner of the largest DNL."""
    data = {"corners": {}, "views": []}
    for corner in corners:
        folder = run / "spec" / "dnl" / corner
        path = folder / "dnl_steps.csv"
        steps = [(number(row["lower_ideal_v"], path), number(row["upper_ideal_v"], path), number(row["dnl_steps"], path)) for row in table(path)]
        if len(steps) != 255:
            fail(f"{show(path)} holds {len(steps)} steps, not 255")
        need(folder / "dnl_readings.csv")
        data["corners"][corner] = steps
        data["views"].append(view(folder))
    data["worst"] = max(corners, key=lambda corner: max(abs(step[2]) for step in data["corners"][corner]))
    return data


def load_psrr(run, corners):
    """Each corner's rejection against frequency, for both signs."""
    data = {"corners": {}, "views": []}
    for corner in corners:
        folder = run / "spec" / "psrr" / corner
        path = folder / "psrr.csv"
        curves = {"pos": ([], []), "neg": ([], [])}
        for row in table(path):
            if row.get("sign") not in curves:
                fail(f"{show(path)} has a row of sign '{row.get('sign')}'")
            curves[row["sign"]][0].append(number(row["frequency_hz"], path))
            curves[row["sign"]][1].append(number(row["rejection_db"], path))
        for sign, (frequencies, _) in curves.items():
            if len(frequencies) < 10:
                fail(f"{show(path)} holds {len(frequencies)} points of the {sign} sign")
        data["corners"][corner] = curves
        data["views"].append(view(folder))
    return data


def load_settle(run):
    """The typical corner's waveform and the edges, final levels and times of its log."""
    folder = run / "spec" / "settle" / "tt"
    path = need(folder / "settle_waveform.txt")
    times, volts = [], []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 2:
            fail(f"{show(path)} has the line '{line}'")
        times.append(number(fields[0], path))
        volts.append(number(fields[1], path))
    if len(times) < 100:
        fail(f"{show(path)} holds {len(times)} points")
    log = need(folder / "run.log").read_text()
    found = {}
    for name in ("edge_fall", "edge_rise", "final_neg", "final_pos", "settle_fall_us", "settle_rise_us"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            fail(f"{show(folder / 'run.log')} gives no {name}")
        found[name] = number(match.group(1), folder / "run.log")
    return {"times": times, "volts": volts, "log": found, "views": [view(folder)]}


# Plots

def start(plt, title, columns=1, rows=1):
    figure, axes = plt.subplots(rows, columns, figsize=(8, 5), dpi=100)
    figure.suptitle(title, fontsize=11)
    return figure, axes


def finish(figure, text, path):
    figure.text(0.01, 0.01, text, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    figure.clear()
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        fail(f"{show(path)} has {size} bytes, more than {LARGEST_BYTES}")
    print(f"datasheet_plots: wrote {show(path)} ({size // 1000} kB)")


def plot_transfer(plt, trim, run, out):
    figure, (left, right) = start(plt, "Transfer curve and endpoint error after trim", columns=2)
    for corner, readings in trim["corners"].items():
        points = sorted(readings["trimmed"].values())
        ideals = [ideal for ideal, _ in points]
        left.plot(ideals, [volts for _, volts in points], "o-", markersize=3, color=COLOURS.get(corner), label=corner)
        right.plot(ideals, [(volts - ideal) / limit(ideal) for ideal, volts in points], "o-", markersize=3,
                   color=COLOURS.get(corner), label=corner)
    left.plot([-1, 1], [-1, 1], ":", color="0.5", linewidth=1, label="ideal")
    left.set_xlabel("Ideal level (V)")
    left.set_ylabel("Differential output (V)")
    left.set_title("32 chord endpoints, trimmed", fontsize=9)
    left.legend(fontsize=8)
    left.grid(True, alpha=0.3)
    for bar in (-1, 1):
        right.axhline(bar, color="k", linewidth=0.8, linestyle="--")
    level_axis(right, "Ideal level (V), linear within 10 mV")
    right.set_ylabel("Error / (1.5% of level + 1 mV)")
    right.set_title("Endpoint error after trim, limit dashed", fontsize=9)
    right.legend(fontsize=8, loc="lower right")
    right.grid(True, alpha=0.3)
    finish(figure, caption(trim["views"], run) + ", trimmed at 27 C and 3.3 V", out / "olidec_transfer.png")


def plot_dnl(plt, dnl, run, out):
    corner = dnl["worst"]
    steps = dnl["corners"][corner]
    worst = max(abs(step[2]) for step in steps)
    figure, axes = start(plt, f"DNL before trim at {corner}, the worst corner ({worst:.3f} steps)")
    middles = [(lower + upper) / 2 for lower, upper, _ in steps]
    axes.vlines(middles, 0, [step[2] for step in steps], color=COLOURS.get(corner), linewidth=1)
    axes.plot(middles, [step[2] for step in steps], "o", markersize=2, color=COLOURS.get(corner))
    for bar in (-0.5, 0.5):
        axes.axhline(bar, color="k", linewidth=0.8, linestyle="--")
    level_axis(axes, "Ideal level at the middle of the step (V), linear within 10 mV")
    axes.set_ylabel("DNL (steps of the finer chord)")
    axes.set_title("255 steps of both signs, limit dashed", fontsize=9)
    axes.grid(True, alpha=0.3)
    finish(figure, caption(dnl["views"], run), out / "olidec_dnl.png")


def plot_psrr(plt, psrr, run, out):
    figure, axes = start(plt, "Supply rejection, AVDD to differential output, at chord 6 step 15")
    for corner, curves in psrr["corners"].items():
        for sign, style in (("pos", "-"), ("neg", "--")):
            frequencies, rejection = curves[sign]
            axes.plot(frequencies, rejection, style, color=COLOURS.get(corner), linewidth=1.2, label=f"{corner}, {sign}")
    axes.plot([3.4e3, 1e6], [46, 30], "kx", markersize=8, markeredgewidth=2, label="limits")
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, caption(psrr["views"], run), out / "olidec_psrr.png")


def plot_settle(plt, settle, run, out):
    log = settle["log"]
    figure, (top, bottom) = start(plt, "Settling after full-scale sign reversals at tt", rows=2)
    top.plot([time * 1e6 for time in settle["times"]], settle["volts"], color=COLOURS["tt"], linewidth=1)
    for edge in (log["edge_fall"], log["edge_rise"]):
        top.axvline(edge * 1e6, color="0.5", linewidth=0.8, linestyle=":")
    top.set_xlabel("Time (us)")
    top.set_ylabel("Differential output (V)")
    top.set_title("Word 0xAA to 0x2A and back, load edges dotted", fontsize=9)
    top.grid(True, alpha=0.3)
    for label, edge, final, settled, colour in (("fall", log["edge_fall"], log["final_neg"], log["settle_fall_us"], "tab:purple"),
                                                ("rise", log["edge_rise"], log["final_pos"], log["settle_rise_us"], "tab:orange")):
        window = [(time, volts) for time, volts in zip(settle["times"], settle["volts"]) if edge <= time <= edge + 5e-6]
        bottom.plot([(time - edge) * 1e6 for time, _ in window], [(volts - final) * 1e3 for _, volts in window],
                    color=colour, linewidth=1, label=f"{label}, {settled:.2f} us")
        bottom.axvline(settled, color=colour, linewidth=0.8, linestyle=":")
    bottom.axhspan(-5, 5, color="0.85", zorder=0)
    bottom.set_ylim(-20, 20)
    bottom.set_xlabel("Time after the load edge (us)")
    bottom.set_ylabel("Error (mV)")
    bottom.set_title("Distance to the final level, 5 mV band shaded", fontsize=9)
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    finish(figure, caption(settle["views"], run), out / "olidec_settle.png")


def plot_mismatch(plt, trim, run, out):
    samples = trim["samples"]
    words = sorted(samples[0]["untrimmed"], key=lambda word: samples[0]["untrimmed"][word][0])
    figure, axes = start(plt, f"Endpoint error before and after trim in {len(samples)} mismatch samples at tt")
    for place, word in enumerate(words):
        for shift, state, colour in ((-0.15, "untrimmed", "tab:orange"), (0.15, "trimmed", "tab:blue")):
            errors = []
            for sample in samples:
                if word not in sample[state]:
                    fail(f"a mismatch sample has no {state} reading of word 0x{word:02X}")
                ideal, volts = sample[state][word]
                errors.append(abs(volts - ideal) / limit(ideal))
            axes.plot([place + shift] * len(errors), errors, "o", markersize=4, alpha=0.6, color=colour,
                      label=("before trim" if state == "untrimmed" else "after trim") if place == 0 else None)
    worst = [max(abs(volts - ideal) / limit(ideal) for ideal, volts in sample["trimmed"].values()) for sample in samples]
    axes.plot([len(words) + 0.15] * len(worst), worst, "o", markersize=4, alpha=0.6, color="tab:blue")
    axes.axhline(1, color="k", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(words) + 1))
    axes.set_xticklabels([f"0x{word:02X}\n{samples[0]['untrimmed'][word][0] * 1e3:.1f} mV" for word in words] + ["worst of\n32 endpoints"], fontsize=8)
    axes.set_ylabel("|Error| / (1.5% of level + 1 mV)")
    axes.set_title("The six trim words, read before trim and after it, and each sample's worst endpoint; limit dashed", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, axis="y", alpha=0.3)
    finish(figure, caption(trim["views"], run) + ", each sample read at 27 C and 3.3 V", out / "olidec_mismatch.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a finished sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/olidec", help="the sign-off run's folder")
    for bench in ("trim", "dnl", "psrr", "settle"):
        parser.add_argument(f"--{bench}", help=f"another run's folder for the {bench} bench")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot", help="the corners to draw, with commas between them")
    parser.add_argument("--samples", type=int, default=20, help="the mismatch samples of the trim bench")
    parser.add_argument("--out", default="doc", help="the folder for the PNG files")
    parser.add_argument("--name", help="the run's name for the captions, in place of its folder")
    arguments = parser.parse_args()
    global RUN_NAME
    RUN_NAME = arguments.name
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if "tt" not in corners:
        fail("the corners must include tt")
    runs = {bench: ROOT / (getattr(arguments, bench) or arguments.run) for bench in ("trim", "dnl", "psrr", "settle")}
    for bench, run in runs.items():
        if not run.is_dir():
            fail(f"no run folder {show(run)} for the {bench} bench")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Read every input before drawing anything
    print(f"datasheet_plots: reading {', '.join(f'{bench} from {show(run)}' for bench, run in runs.items())}")
    trim = load_trim(runs["trim"], corners, arguments.samples)
    dnl = load_dnl(runs["dnl"], corners)
    psrr = load_psrr(runs["psrr"], corners)
    settle = load_settle(runs["settle"])

    # Keep matplotlib's cache out of HOME, which may be empty
    os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))
    try:
        import matplotlib
    except ImportError:
        fail("matplotlib is missing; run .ci/install and use build/venv/bin/python")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_transfer(plt, trim, runs["trim"], out)
    plot_dnl(plt, dnl, runs["dnl"], out)
    plot_psrr(plt, psrr, runs["psrr"], out)
    plot_settle(plt, settle, runs["settle"], out)
    plot_mismatch(plt, trim, runs["trim"], out)


if __name__ == "__main__":
    main()
