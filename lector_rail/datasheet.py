"""Datasheet of lector-rail, generated from a sign-off run and its run folders."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lector_rail import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (("lector_rail", "signoff/lector_rail.limits.toml"), ("lr_frontend", "signoff/lr_frontend.limits.toml"))
CORNERS = ("typical", "slow_cold", "fast_hot")

# where each bench's figures come from
SOURCES = {
    "convert": "transistors, front end extracted",
    "offset": "transistors, front end extracted",
    "leakage": "transistors, front end extracted",
    "vref": "schematic",
    "dvbe": "schematic",
    "startup": "schematic",
    "stability": "schematic",
    "calibration": "model",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD layout of the RTL",
}

PINS = (
    ("vdd, vss", "supply", "1.14 to 1.26 V; vss is tied to the shunt's low side by the package"),
    ("sense_p, sense_n", "analog input", "Kelvin taps of the shunt, each within ±15 mV of vss"),
    ("clk", "input", "500 kHz master clock"),
    ("rst_n", "input", "asynchronous reset, released synchronously"),
    ("length", "input", "cycles per half conversion: 128 when low, 1024 when high (calibration)"),
    ("bs_i, bs_t", "output", "current and temperature bitstreams, one bit per 4 µs modulator cycle"),
    ("mu_i[23:0], mu_t[23:0], valid", "output", "ramp-weighted bitstream sums of the last conversion and their strobe"),
)

CONDITIONS = (
    ("Supply", "1.14 to 1.26 V"),
    ("Die temperature", "−40 to 125 °C"),
    ("Clock", "500 kHz (slots of 1 µs, modulator cycle 4 µs)"),
    ("Shunt", "260 µΩ with a copper TC of 3.9e-3/K, ±36 A (±9.36 mV at 27 °C)"),
    ("Conversion", "two halves of 128 cycles (1.024 ms), or of 1024 cycles for calibration points"),
)


def commit_of(tree):
    """Short commit and whether the tree had changes, for naming the run."""
    try:
        head = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "of an unknown commit"
    return f"of commit {head}" + (" with local changes" if dirty else "")


def read_rows(limits_path):
    with open(limits_path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def read_values(path):
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run the sign-off first (make signoff)")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_report(path):
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run the sign-off first (make signoff)")
    report = json.loads(path.read_text())
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return report.get("verdict"), {item["name"]: item for item in items}


def read_pending(path):
    pending = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2:
            pending[words[0]] = words[1]
    return pending


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def worst_of(row, values):
    """Worst value of a row and where it was, by the row's own bound."""
    numbers = []
    for entry in values:
        try:
            numbers.append((float(entry["value"]), entry["where"]))
        except (KeyError, ValueError):
            continue
    if not numbers:
        return None, ""
    if "max" in row:
        return max(numbers)
    return min(numbers)


def margin_text(row, worst):
    if worst is None:
        return ""
    if "max" in row:
        margin = row["max"] - worst
        bound = row["max"]
    else:
        margin = worst - row["min"]
        bound = row["min"]
    share = f" ({100 * margin / abs(bound):.0f} %)" if bound else ""
    return f"{margin:.3g}{share}"


def source_of(config, row):
    if config == "lr_frontend":
        return "extracted front end alone"
    bench = row["figure"].split(".")[0]
    if row["name"] == "model_mu_i":
        return "model against transistors, front end extracted"
    return SOURCES.get(bench, bench)


def row_table(build, pending):
    lines = ["| Row | Limit | Worst | Margin | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    verdicts = {}
    for config, limits in CONFIGS:
        folder = build / config
        values = read_values(folder / "spec" / "values.csv")
        verdict, items = read_report(folder / "report.json")
        verdicts[config] = verdict
        for row in read_rows(ROOT / limits):
            row_values = [entry for entry in values if entry["row"] == row["name"]]
            worst, where = worst_of(row, row_values)
            item = items.get(row["name"], {})
            status = {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status", "not run"))
            if worst is None:
                status = "no figure"
            key = f"{config}:spec:{row['name']}"
            if key in pending:
                status += ", pending"
            if row.get("stretch"):
                status += " (stretch)"
            figure = "" if worst is None else f"{worst:.4g}"
            about = row.get("about", row["name"])
            lines.append(f"| {about} | {limit_text(row)} | {figure} | {margin_text(row, worst)} | {where} | "
                         f"{source_of(config, row)} | {status} |")
    return "\n".join(lines), verdicts


def figure_from_log(path, name):
    if not path.is_file():
        return None
    match = re.search(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    return float(match.group(1)) if match else None


def plot_vref(build, picture):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    drawn = 0
    for corner in CORNERS:
        path = build / "lector_rail" / "spec" / "vref" / corner / "vref.txt"
        if not path.is_file():
            continue
        table = np.loadtxt(path, ndmin=2)
        temp, vref = table[:, 0], table[:, 1]
        reference = np.interp(27.0, temp, vref)
        axes.plot(temp, 100 * (vref / reference - 1), label=corner)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return False
    axes.axhline(0.75, color="grey", lw=0.8, ls="--")
    axes.axhline(-0.75, color="grey", lw=0.8, ls="--", label="limit")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("V_Ref against 27 °C (%)")
    axes.set_title("V_Ref over temperature, untrimmed (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    plt.close(figure)
    return True


def plot_mu_i(build, picture):
    """Model sweeps with each corner's block-simulation parameters, and the transistor points."""
    from lector_rail import blocks

    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    drawn = 0
    currents = np.linspace(-36.0, 36.0, 9)
    for corner, temp in zip(CORNERS, (27.0, -40.0, 125.0)):
        folder = build / "lector_rail" / "spec" / "convert" / f"{corner}_shunt_amps_36.0"
        parameters_path = folder / "model_parameters.txt"
        if not parameters_path.is_file():
            continue
        print(f"datasheet: model sweep at {corner}", file=sys.stderr)
        parameters = blocks.read_parameters(parameters_path)
        mu = [model.convert(parameters, amps, temp, cycles=128, noise=False).mu_i for amps in currents]
        line, = axes.plot(currents, mu, label=f"{corner} (model)")
        for amps in (-36.0, 36.0):
            log = build / "lector_rail" / "spec" / "convert" / f"{corner}_shunt_amps_{amps}" / "command.log"
            value = figure_from_log(log, "mu_i")
            if value is not None:
                axes.plot([amps], [value], "o", color=line.get_color(), ms=4)
        drawn += 1
    if not drawn:
        plt.close(figure)
        return False
    axes.plot([], [], "o", color="grey", ms=4, label="transistors")
    axes.set_xlabel("shunt current (A)")
    axes.set_ylabel("mu_I")
    axes.set_title("mu_I against current, 256 cycles", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    plt.close(figure)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="folder of the sign-off runs")
    parser.add_argument("--tree", default=str(ROOT), help="checkout whose sign-off run it is")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    build, out = Path(args.build), Path(args.out)
    run = f"the sign-off run {commit_of(args.tree)} (`make signoff`)"
    print(f"datasheet: reading {build}", file=sys.stderr)

    pending = read_pending(ROOT / "signoff" / "pending")
    try:
        table, verdicts = row_table(build, pending)
    except FileNotFoundError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # plots
    pictures = []
    if plot_vref(build, out.parent / "vref.png"):
        pictures.append(("vref.png", f"V_Ref over temperature at each corner, from the vref bench of {run}."))
    if plot_mu_i(build, out.parent / "mu_i.png"):
        pictures.append(("mu_i.png", f"mu_I against current: lines from the model with each corner's block-simulation "
                                     f"parameters, points from the transistor conversions, both of {run}."))
    for name, words in (("gain_error.png", "Gain error after calibration over temperature (model), from `make gain-error`; "
                                           "doc/gain_error.md names its run."),
                        ("frontend_layout.png", "The drawn front end (lr_frontend), from `make layout`."),
                        ("control_layout.png", "The control logic placed and routed by the stock OpenROAD flow, from `make flow`.")):
        if (out.parent / name).is_file():
            pictures.append((name, words))

    logic_ua = figure_from_log(build / "lector_rail" / "spec" / "flow" / "command.log", "logic_supply_ua")
    lines = [
        "# lector-rail datasheet",
        "",
        f"Generated by `make datasheet` (`python3 -m lector_rail.datasheet`) from {run}. Do not edit it by hand.",
        "",
        "lector-rail is a current-to-digital converter IP on IHP SG13G2 for per-rail power telemetry in a processor "
        "package. It reads a 260 µΩ lead-frame shunt over ±36 A with a second-order switched-capacitor delta-sigma "
        "modulator whose reference, V_Ref = dV_BE + V_BE/10, is made from charge by a bipolar core with dynamic element "
        "matching. A twin modulator digitizes dV_BE against the same reference and gives the shunt's temperature, "
        "which the calibration uses to remove the copper's temperature coefficient.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        *[f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS],
        "",
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in CONDITIONS],
        "",
        "## Characteristics",
        "",
        f"Every figure in this table comes from {run}, at the corners typical (tt, 1.2 V, 27 °C), slow_cold (ss, "
        f"1.14 V, −40 °C) and fast_hot (ff, 1.26 V, 125 °C). The worst figure is taken over corners, currents and "
        f"seeds, and the margin is its distance to the limit. The sign-off ended in SIGNOFF "
        f"{verdicts.get('lector_rail')} for the converter and SIGNOFF {verdicts.get('lr_frontend')} for the drawn "
        f"front end. A row marked pending is not met yet, and `signoff/pending` says why.",
        "",
        table,
        "",
    ]
    if logic_ua is not None:
        lines += [f"The control logic draws {logic_ua:.3g} µA at 500 kHz by the OpenROAD flow's power report "
                  f"(flow bench of {run}). The analog supply current above does not include it, because the "
                  f"conversion bench co-simulates the logic in Icarus.", ""]
    else:
        lines += ["The control logic's own supply current has no figure in this run.", ""]
    if pictures:
        lines += ["## Curves and layout", ""]
        for name, words in pictures:
            lines += [f"![{name}]({name})", "", words, ""]
    out.write_text("\n".join(lines))
    print(f"datasheet: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
