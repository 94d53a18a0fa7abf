#!/usr/bin/env python3
"""CI time summary: the signoff runs' CPU time and the longest single bench run."""

import sys
from pathlib import Path

BUILD = Path("build")
TIMES = BUILD / "signoff_times.txt"


def cpu_times(path):
    """(configuration, wall, user, system) for each signoff run, as the Makefile wrote them."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"garbled line in {path}: {line!r}")
        name, *numbers = fields
        rows.append((name, *(float(number) for number in numbers)))
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def run_spans(signoff_dir):
    """(seconds, label) of every bench run folder, first file written to last.

    The runs write into their folder from start to end, so the span is the run's wall time
    to within the time that the first file takes to appear."""
    spans = []
    for folder in signoff_dir.glob("*/spec/*/*"):
        if not folder.is_dir():
            continue
        stamps = [entry.stat().st_mtime for entry in folder.rglob("*") if entry.is_file()]
        if stamps:
            config, _, bench, run = folder.parts[-4:]
            spans.append((max(stamps) - min(stamps), f"{config} {bench} {run}"))
    return spans


def main():
    try:
        rows = cpu_times(TIMES)
    except (OSError, ValueError) as error:
        print(f"no signoff CPU times: {error}", file=sys.stderr)
        return 1
    for name, wall, user, system in rows:
        print(f"signoff {name}: {wall:.0f} s wall, {user + system:.0f} s CPU")
    total = sum(user + system for _, _, user, system in rows)
    print(f"signoff CPU time: {total:.0f} s ({total / 3600:.2f} h)")

    spans = run_spans(BUILD / "signoff")
    if not spans:
        print("no bench run folders under build/signoff", file=sys.stderr)
        return 1
    seconds, label = max(spans)
    print(f"longest single bench run: {label}, {seconds:.0f} s")
    benches = {}
    for seconds, label in spans:
        bench = " ".join(label.split()[:2])
        total_seconds, runs = benches.get(bench, (0.0, 0))
        benches[bench] = (total_seconds + seconds, runs + 1)
    bench, (seconds, runs) = max(benches.items(), key=lambda item: item[1][0])
    print(f"longest bench over its runs: {bench}, {seconds:.0f} s in {runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
