#!/usr/bin/env python3
"""CLAIR datasheet plots from the run folders of the model bench."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff")
CORNER_LABELS = {
    "tt": "tt (1.2 V, 27 C)",
    "ss": "ss (1.08 V, 0 C)",
    "ff": "ff (1.32 V, 70 C)",
}
CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}

CODE_COUNT = 256
THD_LIMIT_PCT = 1.0
THD_AMPLITUDE_MVPP = 4.0

COLUMNS = {
    "amp_ac.csv": ("frequency_hz", "gain_db", "phase_deg"),
    "amp_noise.csv": ("frequency_hz", "density_nv_rthz"),
    "model_noise.csv": ("frequency_hz", "density_nv_rthz"),
    "model_cm_sweep.csv": ("code", "in_phase", "quadrature"),
    "model_trim.csv": ("code", "in_phase_gain", "kind"),
    "model_thd.csv": ("amplitude_mvpp", "thd_pct"),
}
TEXT_COLUMNS = {"kind"}

# 640 x 420 px
FIGURE_SIZE = (6.4, 4.2)
DPI = 100

DOC = Path(__file__).resolve().parents[1]
OUTPUTS = {
    "gain_phase": "datasheet_gain_phase.png",
    "noise": "datasheet_noise.png",
    "cm_trim": "datasheet_cm_trim.png",
    "thd": "datasheet_thd.png",
}


class PlotDataError(Exception):
    """A run folder is missing, or one of its files cannot be used."""


# Reading

def read_table(path):
    """Columns of one CSV file as arrays (tuples for text columns), checked line by line."""
    path = Path(path)
    columns = COLUMNS.get(path.name)
    if columns is None:
        raise PlotDataError(f"{path}: no known format for {path.name}")
    if not path.is_file():
        raise PlotDataError(f"{path}: file missing")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotDataError(f"{path}: cannot be read ({error})") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise PlotDataError(f"{path}: empty")

    header = tuple(field.strip() for field in lines[0].split(","))
    if header != columns:
        raise PlotDataError(f"{path}, line 1: header {','.join(header)!r}, "
                            f"expected {','.join(columns)!r}")
    if len(lines) < 2:
        raise PlotDataError(f"{path}: header but no data")

    values = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise PlotDataError(f"{path}, line {number}: {len(fields)} fields, "
                                f"{len(columns)} expected: {line!r}")
        for name, field in zip(columns, fields):
            if name in TEXT_COLUMNS:
                if not field:
                    raise PlotDataError(f"{path}, line {number}: {name} is empty")
                values[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise PlotDataError(f"{path}, line {number}: {name} {field!r} "
                                    f"is not a number") from None
            if not math.isfinite(value):
                raise PlotDataError(f"{path}, line {number}: {name} is {field}")
            values[name].append(value)

    return {name: tuple(column) if name in TEXT_COLUMNS else np.array(column)
            for name, column in values.items()}


def check_axis(path, table, name, positive=True):
    values = table[name]
    if positive and np.any(values <= 0):
        raise PlotDataError(f"{path}: {name} must be above zero")
    if np.any(np.diff(values) <= 0):
        raise PlotDataError(f"{path}: {name} must rise strictly from line to line")


def check_positive(path, table, name, allow_zero=False):
    values = table[name]
    bad = values < 0 if allow_zero else values <= 0
    if np.any(bad):
        limit = "below zero" if allow_zero else "zero or below"
        raise PlotDataError(f"{path}: {name} has values {limit}")


def read_ac(path):
    table = read_table(path)
    check_axis(path, table, "frequency_hz")
    return table


def read_noise(path):
    table = read_table(path)
    check_axis(path, table, "frequency_hz")
    check_positive(path, table, "density_nv_rthz")
    return table


def read_cm_sweep(path):
    table = read_table(path)
    codes = table["code"]
    if codes.size != CODE_COUNT or np.any(codes != np.arange(CODE_COUNT)):
        raise PlotDataError(f"{path}: codes must run 0 to {CODE_COUNT - 1} "
                            f"once each, in order ({codes.size} rows)")
    return table


def read_trim(path):
    table = read_table(path)
    codes = table["code"]
    kinds = table["kind"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODE_COUNT):
        raise PlotDataError(f"{path}: codes must be whole numbers from 0 to {CODE_COUNT - 1}")
    unknown = sorted(set(kinds) - {"reading", "final"})
    if unknown:
        raise PlotDataError(f"{path}: unknown kind {unknown[0]!r}, "
                            f"only 'reading' and 'final'")
    if kinds[-1] != "final" or kinds.count("final") != 1:
        raise PlotDataError(f"{path}: exactly one 'final' line must come last")
    reading_codes = codes[:-1]
    if reading_codes.size < 2:
        raise PlotDataError(f"{path}: at least two readings must come before the final one")
    if np.unique(reading_codes).size != reading_codes.size:
        raise PlotDataError(f"{path}: a code is read twice")
    return table


def read_thd(path):
    table = read_table(path)
    check_axis(path, table, "amplitude_mvpp")
    check_positive(path, table, "thd_pct", allow_zero=True)
    return table


def read_model(path):
    """model.json, of which the plots use trim.code and trim.null_code."""
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: file missing")
    try:
        model = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotDataError(f"{path}: cannot be read ({error})") from error
    except json.JSONDecodeError as error:
        raise PlotDataError(f"{path}: not JSON ({error})") from error

    if not isinstance(model, dict):
        raise PlotDataError(f"{path}: top level must be an object")
    for key in ("parameters", "figures", "trim"):
        if not isinstance(model.get(key), dict):
            raise PlotDataError(f"{path}: {key!r} missing or not an object")

    trim = model["trim"]
    code = trim.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODE_COUNT:
        raise PlotDataError(f"{path}: trim.code must be an integer from 0 to "
                            f"{CODE_COUNT - 1}, not {code!r}")
    null_code = trim.get("null_code")
    if (isinstance(null_code, bool) or not isinstance(null_code, (int, float))
            or not math.isfinite(null_code)):
        raise PlotDataError(f"{path}: trim.null_code must be a finite number, "
                            f"not {null_code!r}")
    return model


def load_runs(directory):
    """Every table that the four plots draw, from DIR/tt, DIR/ss and DIR/ff."""
    directory = Path(directory)
    if not directory.is_dir():
        raise PlotDataError(f"{directory}: run folder missing")
    for corner in CORNERS:
        if not (directory / corner).is_dir():
            raise PlotDataError(f"{directory / corner}: corner folder missing")

    data = {
        "ac": {corner: read_ac(directory / corner / "amp_ac.csv") for corner in CORNERS},
        "noise": {corner: read_noise(directory / corner / "amp_noise.csv")
                  for corner in CORNERS},
        "thd": {corner: read_thd(directory / corner / "model_thd.csv") for corner in CORNERS},
        "model_noise": read_noise(directory / "tt" / "model_noise.csv"),
        "cm_sweep": read_cm_sweep(directory / "tt" / "model_cm_sweep.csv"),
        "trim": read_trim(directory / "tt" / "model_trim.csv"),
        "model": read_model(directory / "tt" / "model.json"),
    }

    final_code = int(data["trim"]["code"][-1])
    chosen_code = data["model"]["trim"]["code"]
    if final_code != chosen_code:
        raise PlotDataError(f"{directory / 'tt'}: the final reading is at code {final_code}, "
                            f"but model.json chose code {chosen_code}")
    return data


# Plotting

def pyplot():
    # Imported here so that the readers above run, and are tested, without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plain_log_labels(axis):
    """Tick labels of a log axis as 0.1, 1, 100 rather than powers of ten."""
    from matplotlib.ticker import FuncFormatter
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))


def plot_gain_phase(plt, data, path):
    figure, (gain_axes, phase_axes) = plt.subplots(
        2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        table = data["ac"][corner]
        style = dict(color=CORNER_COLOURS[corner], label=CORNER_LABELS[corner], linewidth=1.2)
        gain_axes.semilogx(table["frequency_hz"], table["gain_db"], **style)
        phase_axes.semilogx(table["frequency_hz"], table["phase_deg"], **style)
    gain_axes.set_title("Gain and phase, transistors of the extracted core")
    gain_axes.set_ylabel("Gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    gain_axes.legend(fontsize="small", loc="lower center")
    figure.savefig(path)
    plt.close(figure)


def plot_noise(plt, data, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        table = data["noise"][corner]
        axes.loglog(table["frequency_hz"], table["density_nv_rthz"], linewidth=1.2,
                    color=CORNER_COLOURS[corner], label=f"{CORNER_LABELS[corner]}, transistors")
    model = data["model_noise"]
    axes.loglog(model["frequency_hz"], model["density_nv_rthz"], linestyle="--",
                linewidth=1.2, color=CORNER_COLOURS["tt"], label=f"{CORNER_LABELS['tt']}, model")
    axes.set_title("Input-referred noise, transistors of the extracted core and model")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    plain_log_labels(axes.xaxis)
    plain_log_labels(axes.yaxis)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize="small")
    figure.savefig(path)
    plt.close(figure)


def plot_cm_trim(plt, data, path):
    sweep = data["cm_sweep"]
    trim = data["trim"]
    chosen = data["model"]["trim"]
    readings = np.array([kind == "reading" for kind in trim["kind"]])

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.plot(sweep["code"], sweep["in_phase"], color="black", linewidth=1.4,
              label="in phase")
    axes.plot(sweep["code"], sweep["quadrature"], color="tab:gray", linewidth=0.7,
              label="quadrature")
    axes.plot(trim["code"][readings], trim["in_phase_gain"][readings], "o",
              color="tab:blue", markersize=6, label="procedure's readings")
    final_code = trim["code"][-1]
    final_gain = trim["in_phase_gain"][-1]
    axes.plot(final_code, final_gain, "D", color="tab:red", markersize=7,
              label="last reading, chosen code")

    # The label sits above and left of the point, or below and right near code 0, where a
    # rising in-phase trace leaves room.
    offset = (-110, 40) if chosen["code"] > CODE_COUNT / 4 else (30, -50)
    axes.annotate(f"code {chosen['code']} (null at {chosen['null_code']:.2f})",
                  xy=(final_code, final_gain), xytext=offset, textcoords="offset points",
                  fontsize="small", arrowprops=dict(arrowstyle="->", linewidth=0.8))

    axes.set_title("Common-mode gain at 50 Hz against trim code at tt, model")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Common-mode gain (V/V)")
    axes.set_xlim(-5, CODE_COUNT + 4)
    axes.set_xticks([0, 32, 64, 96, 128, 160, 192, 224, 255])
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize="small", loc="lower right")
    figure.savefig(path)
    plt.close(figure)


def plot_thd(plt, data, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    for corner in CORNERS:
        table = data["thd"][corner]
        axes.plot(table["amplitude_mvpp"], table["thd_pct"], marker=".", linewidth=1.2,
                  color=CORNER_COLOURS[corner], label=CORNER_LABELS[corner])
    axes.axhline(THD_LIMIT_PCT, color="tab:green", linestyle="--", linewidth=1,
                 label="specification's limit, 1 %")
    axes.axvline(THD_AMPLITUDE_MVPP, color="grey", linestyle=":", linewidth=1,
                 label="4 mVpp")

    # A log axis keeps the small-signal end readable, but it cannot show a THD of zero.
    if all(np.all(data["thd"][corner]["thd_pct"] > 0) for corner in CORNERS):
        axes.set_yscale("log")
        plain_log_labels(axes.yaxis)
    axes.set_title("THD against input amplitude, model")
    axes.set_xlabel("Differential input amplitude (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize="small")
    figure.savefig(path)
    plt.close(figure)


def plot_all(data, output):
    plt = pyplot()
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    painters = {
        "gain_phase": plot_gain_phase,
        "noise": plot_noise,
        "cm_trim": plot_cm_trim,
        "thd": plot_thd,
    }
    written = []
    for name, painter in painters.items():
        path = output / OUTPUTS[name]
        painter(plt, data, path)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Datasheet plots from the model bench's run folders DIR/tt, DIR/ss, DIR/ff.")
    parser.add_argument("runs", type=Path, help="folder that holds tt, ss and ff")
    parser.add_argument("--out", type=Path, default=DOC,
                        help=f"folder for the PNG files (default {DOC})")
    args = parser.parse_args(argv)

    # Every file is read and checked before the first plot, so a bad run leaves the
    # previous plots in place rather than a mixed set.
    try:
        data = load_runs(args.runs)
        written = plot_all(data, args.out)
    except PlotDataError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"make_plots: cannot write the plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
