#!/usr/bin/env python3
# ==============================================================================
# compare_runs.py  Figures of two sign-off runs of the same samples, side by side
# ==============================================================================
#
# Reads every command.log of the harvest, offset and model benches in two
# signoff run folders (build/signoff/hosvane of each run), pairs the runs of
# the same corner and sample, and prints each figure's old and new value and
# their largest difference. Codes must be equal; a run that is missing from
# either folder is listed, never skipped.
#
#   python3 benches/compare_runs.py OLD_RUN NEW_RUN [--bench offset ...]
#
# --times prints, for each bench of either run, its job minutes: from the
# first file that signoff writes into a run's folder to its command.log,
# under whatever load the run shared the machine with. These are wall
# minutes of each job, not CPU time.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import session  # noqa: E402

BENCHES = ("harvest", "offset", "model")
CODES = ("code1", "code2")


def runs(folder, bench):
    """Command logs of one bench, keyed by the run folder's name."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return {}
    return {log.parent.name: log for log in sorted(base.glob("*/command.log"))}


def compare(old_folder, new_folder, bench):
    old, new = runs(old_folder, bench), runs(new_folder, bench)
    missing = sorted(set(old) ^ set(new))
    rows, worst, unequal = [], {}, []
    for name in sorted(set(old) & set(new)):
        before = session.figures(old[name].read_text())
        after = session.figures(new[name].read_text())
        for figure in sorted(set(before) | set(after)):
            if figure not in before or figure not in after:
                missing.append(f"{name}: {figure}")
                continue
            change = after[figure] - before[figure]
            rows.append((name, figure, before[figure], after[figure], change))
            if figure in CODES and change != 0:
                unequal.append(f"{name}: {figure} {before[figure]:g} -> {after[figure]:g}")
            if abs(change) >= abs(worst.get(figure, 0.0)):
                worst[figure] = change
    return rows, worst, unequal, missing


def job_minutes(folder, bench):
    """Wall minutes of each run of a bench, from its files' modification times."""
    minutes = []
    for log in runs(folder, bench).values():
        times = [path.lstat().st_mtime for path in log.parent.iterdir()
                 if path.is_file() and not path.name.startswith(".")]
        minutes.append((log.stat().st_mtime - min(times)) / 60)
    return minutes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--all", action="store_true", help="print every run's figures too")
    parser.add_argument("--times", action="store_true", help="print each bench's job minutes")
    args = parser.parse_args()

    if args.times:
        print("| bench | run | jobs | job minutes, sum | longest job |")
        print("|---|---|---|---|---|")
        for bench in args.bench or BENCHES:
            for label, folder in (("old", args.old), ("new", args.new)):
                minutes = job_minutes(folder, bench)
                if minutes:
                    print(f"| {bench} | {label} | {len(minutes)} | {sum(minutes):.1f} | {max(minutes):.1f} |")
                else:
                    print(f"| {bench} | {label} | 0 | no run | |")
        print()

    status = 0
    for bench in args.bench or BENCHES:
        rows, worst, unequal, missing = compare(args.old, args.new, bench)
        runs_compared = len({row[0] for row in rows})
        print(f"## {bench}: {runs_compared} runs in both")
        if not rows:
            print("no run in both folders")
            status = 1
        if args.all:
            print("| run | figure | old | new | new - old |")
            print("|---|---|---|---|---|")
            for name, figure, before, after, change in rows:
                print(f"| {name} | {figure} | {before:.6g} | {after:.6g} | {change:+.3g} |")
        print("| figure | largest new - old |")
        print("|---|---|")
        for figure, change in sorted(worst.items()):
            print(f"| {figure} | {change:+.3g} |")
        for line in unequal:
            print(f"codes differ: {line}")
            status = 1
        for line in missing:
            print(f"in one run only: {line}")
            status = 1
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
