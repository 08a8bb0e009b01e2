#!/usr/bin/env python3
"""Bench run times of a signoff run, from the files in each run folder."""
import subprocess
import sys
from pathlib import Path


def run_minutes(folder):
    """Span from the first log's creation to the last change of any log, in minutes.

    signoff writes every deck before the runs start, so the decks' times say nothing
    of when a run began; a log is created when its simulator or command starts.
    """
    logs = sorted(str(path) for path in folder.glob("*.log"))
    if not logs:
        raise SystemExit(f"{folder} holds no log")
    out = subprocess.run(["stat", "-c", "%W %Y"] + logs, capture_output=True, text=True, check=True)
    times = [tuple(int(field) for field in line.split()) for line in out.stdout.splitlines()]
    if any(born == 0 for born, _ in times):
        raise SystemExit(f"the file system of {folder} keeps no creation times")
    return (max(changed for _, changed in times) - min(born for born, _ in times)) / 60


def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            rows.append((bench.name, len(runs), sum(runs), max(runs)))
    if not rows:
        raise SystemExit(f"{spec} holds no bench runs")
    rows.sort(key=lambda row: -row[2])
    lines = ["| Bench | Runs | Minutes, all runs | Longest run, min |", "|---|---|---|---|"]
    lines += [f"| {name} | {count} | {total:.1f} | {longest:.1f} |" for name, count, total, longest in rows]
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | "
                 f"{max(row[3] for row in rows):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: run_times.py build/signoff/NAME")
    print(table(Path(sys.argv[1]) / "spec"))
