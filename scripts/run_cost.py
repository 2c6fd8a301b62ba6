"""Core-minutes of each bench in a signoff run folder, from the times of its run folders.

Every run folder holds the command line that signoff wrote as it started the run (*.log.cmd)
and the files that the run left. A run's span is from the first of those to the last. Each
ngspice process runs on one core, so a run of one process costs its span in core time while
the machine has a core for every process. The model and shared-input benches run several
processes at once and are counted by their processes' own folders.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def span(files):
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times) if times else 0.0


def process_spans(run):
    """Seconds of each ngspice process of one run: a deck and its log, in the run or below it."""
    spans = []
    for deck in run.rglob("*.sp"):
        log = deck.with_suffix(".log")
        if deck.name == "run.sp":
            log = deck.parent / "run.log"
        if log.exists():
            spans.append(log.stat().st_mtime - deck.stat().st_mtime)
    return spans


def runs(root):
    """(group, run folder) for every run under root; the group names the bench and any fault."""
    for marker in sorted(root.rglob("*.log.cmd")):
        run = marker.parent
        parts = run.relative_to(root).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        if at + 1 >= len(parts):
            continue
        bench = parts[at + 1]
        prefix = "/".join(parts[:at])
        yield (f"{prefix}: {bench}" if prefix else bench), run


def costs(root):
    table = defaultdict(lambda: [0, 0.0, 0.0])
    seen = set()
    for group, run in runs(root):
        if run in seen:
            continue
        seen.add(run)
        files = [path for path in run.rglob("*") if path.is_file()]
        processes = process_spans(run)
        row = table[group]
        row[0] += 1
        row[1] += span(files)
        row[2] += sum(processes) if processes else span(files)
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python scripts/run_cost.py")
    parser.add_argument("folder", type=Path, help="a signoff run folder, e.g. build/signoff/quantizer")
    options = parser.parse_args(arguments)
    if not options.folder.is_dir():
        sys.exit(f"run_cost: no folder {options.folder}")
    table = costs(options.folder)
    if not table:
        sys.exit(f"run_cost: no run folders under {options.folder}")
    print(f"{'bench':40s} {'runs':>5s} {'run minutes':>12s} {'process minutes':>16s}")
    total = 0.0
    for group in sorted(table):
        count, wall, processes = table[group]
        total += processes
        print(f"{group:40s} {count:5d} {wall / 60:12.1f} {processes / 60:16.1f}")
    print(f"{'all':40s} {'':5s} {'':12s} {total / 60:16.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
