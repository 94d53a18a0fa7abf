#!/usr/bin/env python3
"""CLAIR thd bench: THD, gain and swing of out from the records that thd.sp writes."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import model_bench  # noqa: E402
from tone_fit import RecordError, print_figures, thd_fit  # noqa: E402

INPUT_AMPLITUDE = 2e-3

# tone (Hz), record, read start (s), whole periods read; thd.sp's transients must cover them
WINDOWS = ((10, "thd_10hz.txt", 0.1, 2), (1, "thd_1hz.txt", 1.0, 1))


def tone_figures(run_dir, windows=WINDOWS):
    figures = {}
    for tone, name, start, periods in windows:
        times, out = model_bench.read_columns(Path(run_dir) / name, 1)
        fit = thd_fit(times, out, tone, start, periods)
        inside = (times >= start) & (times <= start + periods / tone * (1 + 1e-9))
        figures[f"thd_{tone}hz_pct"] = fit["thd_pct"]
        figures[f"gain_{tone}hz_db"] = 20 * math.log10(fit["h1"] / INPUT_AMPLITUDE)
        figures[f"out_low_{tone}hz_v"] = float(np.min(out[inside]))
        figures[f"out_high_{tone}hz_v"] = float(np.max(out[inside]))
    return figures


def main():
    try:
        figures = tone_figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, RecordError, model_bench.BenchError) as error:
        print(f"thd post failed: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "thd post")


if __name__ == "__main__":
    sys.exit(main())
