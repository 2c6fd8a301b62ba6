"""Thresholds with the input's common mode off VCM and with a larger source, against nominal.

Four searches on the one-eighth share run side by side, one core each: the input as specified,
its common mode COMMON_MODE_MV below and above VCM, and a 5 pF source a side. The model's
modulator then gives the SQNR of each set of thresholds with the corner's comparator noise.
A fifth search, beside them, finds threshold SHARED_K with all eight comparators on one input,
against the nominal search's.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import THETA_MV, noise, search
from model import modulator

COUNT = len(THETA_MV)
COMMON_MODE_MV = 25.0  # theta8 moves about 2 mV per mV, so 50 mV of the search's 64
LARGE_SOURCE_FARADS = "625f"  # one eighth of 5 pF a side

CONDITIONS = {
    "nominal": {},
    "common_mode_low": {"common_mode_mv": -COMMON_MODE_MV},
    "common_mode_high": {"common_mode_mv": COMMON_MODE_MV},
    "source_5pf": {"input_farads": LARGE_SOURCE_FARADS},
}
LABELS = {"nominal": "nominal", "common_mode_low": f"VCM-{COMMON_MODE_MV:g}",
          "common_mode_high": f"VCM+{COMMON_MODE_MV:g}", "source_5pf": "5 pF"}
SHARED_K = 5  # as the project's shared-input row
SHARED = f"shared{SHARED_K}"


# ARITHMETIC

def shifts(nominal, moved):
    """Shift of each threshold from nominal, in mV."""
    nominal, moved = np.asarray(nominal, dtype=float), np.asarray(moved, dtype=float)
    if nominal.shape != (COUNT,) or moved.shape != (COUNT,):
        raise ValueError(f"{nominal.size} nominal and {moved.size} moved thresholds, "
                         f"{COUNT} each expected")
    return moved - nominal


def worst_shift(shift):
    """Comparator (from 1) and signed shift of the largest magnitude."""
    index = int(np.argmax(np.abs(shift)))
    return index + 1, float(shift[index])


def slopes(low, high, low_mv, high_mv):
    """Threshold shift per mV of input common mode, from searches at two common modes."""
    if high_mv == low_mv:
        raise ValueError("the two searches share one common mode")
    return shifts(low, high) / (high_mv - low_mv)


# SEARCHES

def run_searches(folder):
    """Thresholds (mV) of every condition, and threshold SHARED_K on the shared input.

    Failed check strobes and thresholds at the span's edge are returned as problems; a run
    that stops or fails raises.
    """
    started = {}
    try:
        for name, arguments in CONDITIONS.items():
            (folder / name).mkdir(parents=True, exist_ok=True)
            started[name] = search.start(folder / name, **arguments)
        (folder / SHARED).mkdir(parents=True, exist_ok=True)
        started[SHARED] = search.start(folder / SHARED, shared=SHARED_K)

        found, problems = {}, []
        for name, process in started.items():
            try:
                raw = search.finish(folder / name, process)
                if name == SHARED:
                    threshold, edge, failure, _ = search.evaluate_shared(raw.vectors, SHARED_K)
                    thresholds, saturated = [threshold], [edge]
                    failures = [failure] if failure else []
                else:
                    thresholds, saturated, failures = search.evaluate(raw.vectors)
            except (RuntimeError, ValueError, KeyError, OSError) as error:
                raise RuntimeError(f"{name}: {error}") from None
            numbers = [SHARED_K] if name == SHARED else range(1, COUNT + 1)
            problems += [f"{name}: {failure}" for failure in failures]
            problems += [f"{name}: comparator {k} reached the edge of the "
                         f"+-{search.SPAN_MV:.0f} mV search"
                         for k, edge in zip(numbers, saturated) if edge]
            found[name] = [None if edge else value
                           for value, edge in zip(thresholds, saturated)]
    finally:
        for process in started.values():
            if process.poll() is None:
                process.kill()
    return found, problems


def print_table(found):
    names = list(CONDITIONS)  # the shared search has one threshold and is printed apart
    print("comparator  " + "  ".join(f"{LABELS[name]:>9}" for name in names) + "  (mV)")
    for index in range(COUNT):
        cells = ["     edge" if found[name][index] is None else f"{found[name][index]:9.2f}"
                 for name in names]
        print(f"{index + 1:10d}  " + "  ".join(cells))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found, problems = run_searches(folder)
    print_table(found)
    if problems:
        raise RuntimeError("; ".join(problems))

    nominal = found["nominal"]
    moved = [name for name in CONDITIONS if name != "nominal"]
    shift = {name: shifts(nominal, found[name]) for name in moved}
    slope = slopes(found["common_mode_low"], found["common_mode_high"],
                   CONDITIONS["common_mode_low"]["common_mode_mv"],
                   CONDITIONS["common_mode_high"]["common_mode_mv"])

    # The model's modulator with each condition's thresholds and the corner's comparator noise
    sigma, _, _ = noise.estimate(folder / "noise", os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    sqnr = {name: modulator.sqnr_db(found[name], sigma) for name in CONDITIONS}

    for name in CONDITIONS:
        for k, value in enumerate(found[name], start=1):
            print(f"threshold_{k}_{name}_mv = {value:.2f}")
    for name in moved:
        for k, value in enumerate(shift[name], start=1):
            print(f"shift_{k}_{name}_mv = {value:+.2f}")
    for k, value in enumerate(slope, start=1):
        print(f"common_mode_slope_{k} = {value:+.3f}")
    for name in moved:
        k, value = worst_shift(shift[name])
        print(f"worst_shift_{name}_mv = {abs(value):.2f}")
        print(f"worst shift {LABELS[name]} at comparator {k}, {value:+.2f} mV")
    print(f"comparator_noise_mv = {sigma:.4g}")
    for name in CONDITIONS:
        print(f"sqnr_{name}_db = {sqnr[name]:.2f}")
    worst = min(sqnr, key=sqnr.get)
    print(f"sqnr_worst_db = {sqnr[worst]:.2f}")
    print(f"worst SQNR {LABELS[worst]}")

    # the shared input against the one-eighth share, for the project's shared-input row
    shared = found[SHARED][0]
    shift_mv, _, _ = search.shared_shift({SHARED_K: nominal[SHARED_K - 1]}, {SHARED_K: shared})
    print(f"shared_threshold_{SHARED_K}_mv = {shared:.2f}")
    print(f"shared_shift_{SHARED_K}_mv = {shift_mv:.2f}")
    return 0


# MISMATCH SAMPLES AT ONE COMMON MODE

ERROR_LINE = re.compile(r"^threshold_error_mv = (\d+\.\d+)$", re.MULTILINE)
EDGE_LINE = re.compile(r"^comparator \d+ reached the edge", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def sample_errors(bench_folder):
    """threshold_error (mV) of each sample folder of one bench, by sample number.

    A sample without exactly one figure failed, and a sample that reached the search's edge
    has no threshold to report; both raise.
    """
    errors, problems = {}, []
    for folder in sorted(Path(bench_folder).iterdir()):
        match = SAMPLE_FOLDER.search(folder.name)
        if not match:
            continue
        sample = int(match.group(1))
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        values = ERROR_LINE.findall(text)
        if len(values) != 1:
            problems.append(f"sample {sample} has {len(values)} threshold_error figures")
        elif EDGE_LINE.search(text):
            problems.append(f"sample {sample} reached the edge of the search")
        else:
            errors[sample] = float(values[0])
    if not errors and not problems:
        raise ValueError(f"{bench_folder} holds no sample folders")
    if problems:
        raise RuntimeError(f"{bench_folder}: " + "; ".join(problems))
    return errors


def main_range(bench_folders, samples):
    for bench_folder in bench_folders:
        errors = sample_errors(bench_folder)
        if sorted(errors) != list(range(1, samples + 1)):
            raise RuntimeError(f"{bench_folder}: samples {sorted(errors)}, "
                               f"1 to {samples} expected")
        name = Path(bench_folder).name
        for sample in sorted(errors):
            print(f"{name} sample {sample:2d}: threshold_error {errors[sample]:.2f} mV")
        worst = max(errors, key=errors.get)
        print(f"{name} worst: {errors[worst]:.2f} mV (sample {worst}), "
              f"limit {search.LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m measure.input")
    parser.add_argument("--range", nargs="+", metavar="FOLDER", dest="folders",
                        help="print threshold_error of every sample folder under each FOLDER")
    parser.add_argument("--samples", type=int, default=30)
    options = parser.parse_args()
    try:
        sys.exit(main_range(options.folders, options.samples) if options.folders else main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"input failed: {error}")
