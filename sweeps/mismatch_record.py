#!/usr/bin/env python3
"""Record of the trim bench over mismatch samples, one line a sample and a summary."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
COLUMNS = ("sample", "code", "optimum_code", "landing_steps", "cmrr_untrimmed_db", "cmrr_db",
           "null_code", "failure")


def read_sample(folder):
    """The figures that one sample's trim bench printed, or the reason it gave none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "not run"
    text = log.read_text(errors="replace")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    needed = ("code", "optimum_code", "code_error_steps", "cmrr_untrimmed_db", "cmrr_db")
    if all(name in figures for name in needed):
        return figures, ""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    reason = next((line for line in lines if line.startswith("trim bench failed")), None)
    return None, reason or (lines[-1] if lines else "no figures printed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the trim bench's run folders (spec/trim)")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", type=Path)
    args = parser.parse_args()

    rows = []
    for sample in range(1, args.samples + 1):
        figures, failure = read_sample(args.runs / f"{args.corner}_sample_{sample}")
        row = {"sample": sample, "failure": failure}
        if figures:
            row.update(code=int(figures["code"]), optimum_code=int(figures["optimum_code"]),
                       landing_steps=int(figures["code_error_steps"]),
                       cmrr_untrimmed_db=f"{figures['cmrr_untrimmed_db']:.2f}",
                       cmrr_db=f"{figures['cmrr_db']:.2f}",
                       null_code=f"{figures.get('null_code', float('nan')):.2f}")
        rows.append(row)

    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS, restval="")
            writer.writeheader()
            writer.writerows(rows)

    # Summary
    done = [row for row in rows if not row["failure"]]
    skipped = [row for row in rows if row["failure"] == "not run"]
    failed = [row for row in rows if row["failure"] and row["failure"] != "not run"]
    print(f"samples asked {args.samples}, completed {len(done)}, failed {len(failed)}, "
          f"not run {len(skipped)}")
    for row in failed:
        print(f"failed sample {row['sample']}: {row['failure']}")
    if not done:
        return 1
    landing = [row["landing_steps"] for row in done]
    before = [float(row["cmrr_untrimmed_db"]) for row in done]
    after = [float(row["cmrr_db"]) for row in done]
    codes = [row["code"] for row in done]
    worst_before = min(done, key=lambda row: float(row["cmrr_untrimmed_db"]))
    worst_after = min(done, key=lambda row: float(row["cmrr_db"]))
    print(f"landing steps: worst {max(landing)}, median {statistics.median(landing):g}")
    print(f"codes: {min(codes)} to {max(codes)}, "
          f"{sum(row['code'] == 128 for row in done)} of {len(done)} at 128")
    print(f"cmrr before trim: worst {min(before):.2f} dB (sample {worst_before['sample']}), "
          f"median {statistics.median(before):.2f} dB")
    print(f"cmrr after trim: worst {min(after):.2f} dB (sample {worst_after['sample']}), "
          f"median {statistics.median(after):.2f} dB")
    print(f"below 60 dB after trim: {sum(value < 60 for value in after)}, "
          f"landing over 1 step: {sum(value > 1 for value in landing)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
