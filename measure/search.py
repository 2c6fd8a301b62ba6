"""Binary search of the eight comparator thresholds, one transient per mismatch sample."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure import THETA_MV, noise, rawfile
from measure.waves import at, crossings, require
from model import modulator

PERIOD = 31.25e-6
SETTLE_CYCLES = 2  # from taps started at their ideal values; from 0 V it took four
STEPS_MV = (32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5)
SPAN_MV = 64.0
CHECK_MV = 10.0
CHECK_PATTERN = (1, 1, 0)  # a stuck or an alternating comparator misses one of these
LIMIT_MV = 45.0

WINDOW_DELAY = 0.5e-6  # after CLK falls, once T is read
WINDOW = 1e-6
WINDOW_EDGE = 20e-9
TAIL = 2e-6
MAX_STEP = 0.5e-6
EDGE_SLACK = 100e-9
ERR_TOLERANCE_MV = 0.05

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "search.sp"
DECK = "search.sp"
RAW = "search.raw"
LOG = "search.log"

COUNT = len(THETA_MV)
SHARED_OHMS = "20k"  # per side, the quantizer's own input network
SHARED_FARADS = "0.5p"
LOG_FAULTS = re.compile(r"error|fail|abort|timestep too small|singular|could not find|"
                        r"no such vector|not converge|interrupted", re.IGNORECASE)


# SCHEDULE

def decision_cycles():
    """Cycles (from 1 at the first CLK rise) whose strobes make the search's decisions."""
    first = SETTLE_CYCLES + 1
    return list(range(first, first + len(STEPS_MV) + 1))


def check_cycles():
    first = decision_cycles()[-1] + 1
    return list(range(first, first + len(CHECK_PATTERN)))


def rise_time(cycle):
    return (cycle - 0.5) * PERIOD


def fall_time(cycle):
    return cycle * PERIOD


def stop_time():
    return fall_time(check_cycles()[-1]) + TAIL


def schedule():
    """PWL points of the step source: each window integrates to one step, in V."""
    points = [(0.0, 0.0)]
    steps = STEPS_MV + (STEPS_MV[-1] / 2,)
    for cycle, step in zip(decision_cycles(), steps):
        start = fall_time(cycle) + WINDOW_DELAY
        height = 1e-3 * step / (WINDOW + WINDOW_EDGE)
        points += [(start, 0.0), (start + WINDOW_EDGE, height),
                   (start + WINDOW_EDGE + WINDOW, height),
                   (start + 2 * WINDOW_EDGE + WINDOW, 0.0)]
    return points


def probe_levels():
    return [1e-3 * CHECK_MV * (1 if above else -1) for above in CHECK_PATTERN]


def probe():
    """PWL points of the offset added to every input for the check strobes, in V."""
    points, level = [(0.0, 0.0)], 0.0
    for cycle, value in zip(check_cycles(), probe_levels()):
        if value != level:
            start = fall_time(cycle - 1) + WINDOW_DELAY
            points += [(start, level), (start + WINDOW, value)]
            level = value
    return points


def saved_vectors():
    names = ["v(clk)", "v(vdd)", "v(strobe)", "v(probe)"]
    for k in range(1, COUNT + 1):
        names += [f"v(outp{k})", f"v(outn{k})", f"v(q{k})", f"v(err{k})"]
    return names


def deck_text(template, header, netlist, extra_saves=()):
    def pwl(points):
        return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)

    thetas = " ".join(f"theta{k}={1e-3 * theta:g}" for k, theta in enumerate(THETA_MV, 1))
    return Template(template).substitute(
        header=header, netlist=netlist, thetas=thetas,
        delay=f"{PERIOD / 2:.9g}", high=f"{PERIOD / 2 - 2e-9:.9g}", period=f"{PERIOD:.9g}",
        schedule=pwl(schedule()), probe=pwl(probe()), saved=" ".join(saved_vectors() + list(extra_saves)),
        tstep="50n", tstop=f"{stop_time():.9g}", tmax=f"{MAX_STEP:.9g}", raw=RAW)


# SHARED INPUT

SLICE_INPUT = re.compile(r"(Bs[pn]|Rs[pn])\d+ |Cin\d+[pn] ")
SLICE_COMPARATOR = re.compile(r"^(XC(\d+)) INP\2 INN\2 ")


def shared_deck_text(template, header, netlist, k):
    """The search deck with all eight comparators on one input, driven around theta_k.

    Each slice's private source and one-eighth network is removed and its comparator moved
    onto INP and INN, which comparator k's ERR node and the probe drive through the
    quantizer's own 20 kOhm and 0.5 pF per side.
    """
    text = deck_text(template, header, netlist)
    block = [
        "* SHARED INPUT",
        f"* Comparator {k}'s search moves the one input that every comparator hangs on.",
        f"Bsp SP 0 V = {{vcm + theta{k}/2}} + (v(err{k}) + v(probe))/2",
        f"Rsp SP INP {SHARED_OHMS}",
        f"Cinp INP 0 {SHARED_FARADS}",
        f"Bsn SN 0 V = {{vcm - theta{k}/2}} - (v(err{k}) + v(probe))/2",
        f"Rsn SN INN {SHARED_OHMS}",
        f"Cinn INN 0 {SHARED_FARADS}",
        ""]

    lines, removed, moved, saves = [], 0, 0, 0
    for number, line in enumerate(text.splitlines()):
        if number == 0:
            line = f"* Threshold search of comparator {k} with all eight on one input"
        elif SLICE_INPUT.match(line):
            removed += 1
            continue
        elif SLICE_COMPARATOR.match(line):
            line = SLICE_COMPARATOR.sub(r"\1 INP INN ", line)
            moved += 1
        elif line.startswith("save "):
            line += " v(inp) v(inn)"
            saves += 1
        if line == "* SLICE 1":
            lines += block
        lines.append(line)
    if (removed, moved, saves) != (6 * COUNT, COUNT, 1) or block[0] not in lines:
        raise ValueError(f"search template does not hold {COUNT} slices with private inputs")
    return "\n".join(lines) + "\n"


# STIFF TAPS AND INPUT

SLICE_TAPS = re.compile(r"^(XC(\d+) INP\2 INN\2) RP\2 RN\2 ")
SLICE_SOURCE_RESISTOR = re.compile(r"^(Rs[pn](\d+) S[PN]\2 IN[PN]\2) \S+$")
STIFF_OHMS = "1"


def stiff_deck_text(template, header, netlist):
    """The search deck with every comparator on ideal taps and an input held by its source.

    Against the search on the string and the one-eighth share, this separates the
    comparator's own offset from the tap's error and from the kick on its taps and input.
    The string drives nothing here, so it is left out: a third of the deck's devices.
    """
    text = deck_text(template, header, netlist)
    lines, taps, inputs, string = [], 0, 0, 0
    in_string = False
    for number, line in enumerate(text.splitlines()):
        if number == 0:
            line = "* Threshold search of the eight comparators on ideal taps and inputs"
        if line.startswith("XREF "):
            in_string, string = True, string + 1
            continue
        if in_string and line.startswith("+"):
            continue
        in_string = False
        if line.startswith(".ic v(RP"):
            continue
        match = SLICE_TAPS.match(line)
        if match:
            k = match.group(2)
            lines += [f"Vtp{k} TP{k} 0 pwl(0 0 1u {{vcm + theta{k}/2}})",
                      f"Vtn{k} TN{k} 0 pwl(0 0 1u {{vcm - theta{k}/2}})"]
            line = SLICE_TAPS.sub(rf"\1 TP{k} TN{k} ", line)
            taps += 1
        elif SLICE_SOURCE_RESISTOR.match(line):
            line = SLICE_SOURCE_RESISTOR.sub(rf"\1 {STIFF_OHMS}", line)
            inputs += 1
        lines.append(line)
    if (taps, inputs, string) != (COUNT, 2 * COUNT, 1):
        raise ValueError(f"search template does not hold one string and {COUNT} comparators "
                         "on their taps and their input networks")
    return "\n".join(lines) + "\n"


# INPUT COMMON MODE AND SOURCE

SLICE_INPUT_SOURCE = re.compile(r"^(Bs[pn](\d+) S[PN]\2 0 V = \{vcm) ([+-] theta\2/2\})")
SLICE_INPUT_CAPACITOR = re.compile(r"^(Cin(\d+)[pn] IN[PN]\2 0) \S+$")


def input_deck_text(template, header, netlist, common_mode_mv=0.0, input_farads=None,
                    extra_saves=()):
    """The search deck with every input source moved off VCM, or another source capacitance.

    common_mode_mv moves the common mode of each slice's two input sources alone; the string
    keeps its VCM. input_farads replaces each slice's share of the source capacitance, per side.
    """
    text = deck_text(template, header, netlist, extra_saves)
    shift = f"{1e-3 * abs(common_mode_mv):.9g}"
    sign = "-" if common_mode_mv < 0 else "+"
    lines, sources, capacitors = [], 0, 0
    for number, line in enumerate(text.splitlines()):
        if number == 0:
            line = (f"* Threshold search with the input common mode at VCM "
                    f"{common_mode_mv:+g} mV and {input_farads or 'the share of 0.5 pF'} a side")
        elif SLICE_INPUT_SOURCE.match(line):
            if common_mode_mv:
                line = SLICE_INPUT_SOURCE.sub(rf"\1 {sign} {shift} \3", line)
            sources += 1
        elif SLICE_INPUT_CAPACITOR.match(line):
            if input_farads:
                line = SLICE_INPUT_CAPACITOR.sub(rf"\1 {input_farads}", line)
            capacitors += 1
        lines.append(line)
    if (sources, capacitors) != (2 * COUNT, 2 * COUNT):
        raise ValueError(f"search template does not hold {COUNT} slices with their own input "
                         "sources and capacitors")
    return "\n".join(lines) + "\n"


# RUN CHECKS

def check_log(text):
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise RuntimeError("ngspice reported: " + " | ".join(faults[:5]))


def check_span(time):
    if time[-1] < stop_time() * (1 - 1e-9):
        raise RuntimeError(f"transient stops at {time[-1] * 1e6:.3f} us, "
                           f"short of {stop_time() * 1e6:.3f} us")


# DECISIONS

def strobe_windows(time, clk, strobe, vdd, cycles):
    """Per cycle: CLK rise, STROBE rise, STROBE fall and CLK fall times."""
    clock_rises = crossings(time, clk, vdd / 2, rising=True)
    clock_falls = crossings(time, clk, vdd / 2, rising=False)
    strobe_rises = crossings(time, strobe, vdd / 2, rising=True)
    strobe_falls = crossings(time, strobe, vdd / 2, rising=False)

    windows = []
    for cycle in cycles:
        if len(clock_rises) < cycle:
            raise RuntimeError(f"CLK rises only {len(clock_rises)} times")
        clock_rise = clock_rises[cycle - 1]
        if abs(clock_rise - rise_time(cycle)) > EDGE_SLACK:
            raise RuntimeError(f"CLK rise of cycle {cycle} at {clock_rise * 1e6:.3f} us, "
                               f"expected {rise_time(cycle) * 1e6:.3f} us")
        clock_fall = clock_falls[clock_falls > clock_rise]
        start = strobe_rises[(strobe_rises >= clock_rise - EDGE_SLACK)
                             & (strobe_rises < clock_rise + PERIOD / 2)]
        if not clock_fall.size or not start.size:
            raise RuntimeError(f"no strobe or no CLK fall in cycle {cycle}")
        end = strobe_falls[strobe_falls > start[0]]
        if not end.size:
            raise RuntimeError(f"STROBE of cycle {cycle} never falls")
        windows.append((clock_rise, start[0], end[0], clock_fall[0]))
    return windows


def peak(time, wave, start, end):
    inside = (time > start) & (time < end)
    edges = at(time, wave, [start, end])
    return max(edges.max(), wave[inside].max()) if inside.any() else edges.max()


def decisions(time, outp, outn, vdd, windows):
    """Decision of every comparator at every step: 1 when OUTP fired, 0 when OUTN fired.

    A step starts as -1, an impossible value, and takes a decision only when both outputs
    were reset at the strobe's rise and exactly one of them fired before its fall.
    """
    table = np.full((len(outp), len(windows)), -1, dtype=int)
    problems = []
    for step, (_, start, end, _) in enumerate(windows):
        level = at(time, vdd, start) / 2
        for index, (plus, minus) in enumerate(zip(outp, outn)):
            where = f"comparator {index + 1} step {step} (strobe at {start * 1e6:.3f} us)"
            if at(time, plus, start) > level or at(time, minus, start) > level:
                problems.append(f"{where}: output not reset")
                continue
            fired = (peak(time, plus, start, end) > level, peak(time, minus, start, end) > level)
            if fired == (True, False):
                table[index, step] = 1
            elif fired == (False, True):
                table[index, step] = 0
            else:
                problems.append(f"{where}: "
                                f"{'both outputs' if all(fired) else 'no output'} fired")
    if problems or np.any(table < 0):
        raise RuntimeError("stale or missing decisions: " + "; ".join(problems))
    return table


def bisect(row):
    """Test points (mV from theta) and the threshold estimate, from one comparator's decisions.

    A decision of 1 means the input was above the threshold.
    """
    if len(row) != len(STEPS_MV) + 1 or not set(np.asarray(row).tolist()) <= {0, 1}:
        raise ValueError(f"decisions {list(row)} do not make a search")
    low, high = -SPAN_MV, SPAN_MV
    point, points = 0.0, []
    for step, decision in enumerate(row):
        points.append(point)
        if decision:
            high = min(high, point)
        else:
            low = max(low, point)
        if step < len(STEPS_MV):
            point += -STEPS_MV[step] if decision else STEPS_MV[step]
    saturated = high == SPAN_MV or low == -SPAN_MV
    return np.array(points), 0.5 * (low + high), saturated


def cross_check(time, err, q, vdd, windows, points, row):
    """The bench's own ERR node and latch must agree with the rebuilt search."""
    for step, (clock_rise, _, _, clock_fall) in enumerate(windows):
        bench = 1e3 * at(time, err, clock_rise)
        if step < len(points) and abs(bench - points[step]) > ERR_TOLERANCE_MV:
            raise RuntimeError(f"step {step}: ERR node at {bench:.3f} mV, "
                               f"search at {points[step]:.3f} mV")
        latched = at(time, q, clock_fall) > at(time, vdd, clock_fall) / 2
        if int(latched) != row[step]:
            raise RuntimeError(f"step {step}: latch holds {int(latched)}, "
                               f"comparator decided {row[step]}")


def check_decisions(time, err, windows, offset, row):
    """After the search, ERR rests on the found threshold and the probe strobes must agree."""
    for step, (clock_rise, _, _, _) in enumerate(windows):
        bench = 1e3 * at(time, err, clock_rise)
        if abs(bench - offset) > ERR_TOLERANCE_MV:
            raise RuntimeError(f"check strobe {step}: ERR node at {bench:.3f} mV, "
                               f"search ended at {offset:.3f} mV")
    if [int(value) for value in row] != list(CHECK_PATTERN):
        offsets = " ".join(f"{1e3 * level:+.0f}" for level in probe_levels())
        read = " ".join(str(int(value)) for value in row)
        expected = " ".join(map(str, CHECK_PATTERN))
        raise RuntimeError(f"decisions {read} at {offsets} mV about the found threshold, "
                           f"expected {expected}: the decision does not follow the input")


def worst_error(thresholds):
    errors = [abs(value - theta) for value, theta in zip(thresholds, THETA_MV)]
    index = int(np.argmax(errors))
    return index + 1, errors[index]


def read_decisions(vectors):
    """Strobe windows and every comparator's decisions, with the waves the checks need."""
    time, clk, vdd, strobe, probe_wave = require(
        vectors, ["time", "v(clk)", "v(vdd)", "v(strobe)", "v(probe)"])
    check_span(time)
    windows = strobe_windows(time, clk, strobe, vdd, decision_cycles() + check_cycles())
    searched = len(decision_cycles())
    for (clock_rise, _, _, _), level in zip(windows[searched:], probe_levels()):
        if abs(at(time, probe_wave, clock_rise) - level) > 1e-3 * ERR_TOLERANCE_MV:
            raise RuntimeError("probe source is off its level at a check strobe")
    outp = require(vectors, [f"v(outp{k})" for k in range(1, COUNT + 1)])
    outn = require(vectors, [f"v(outn{k})" for k in range(1, COUNT + 1)])
    latches = require(vectors, [f"v(q{k})" for k in range(1, COUNT + 1)])
    errs = require(vectors, [f"v(err{k})" for k in range(1, COUNT + 1)])
    return time, vdd, windows, decisions(time, outp, outn, vdd, windows), latches, errs


def search_one(time, vdd, windows, row, latch, err, k):
    """Offset from theta_k (mV), saturation flag and check failure (or None) of comparator k."""
    searched = len(decision_cycles())
    points, offset, edge = bisect(row[:searched])
    try:
        cross_check(time, err, latch, vdd, windows, points, row)
    except RuntimeError as error:
        raise RuntimeError(f"comparator {k}: {error}") from None
    failure = None
    if not edge:
        try:
            check_decisions(time, err, windows[searched:], offset, row[searched:])
        except RuntimeError as error:
            failure = f"comparator {k}: {error}"
    return offset, edge, failure


def evaluate(vectors):
    """Thresholds (mV), saturation flags and failed checks from the raw file's vectors.

    A stale decision or a bench node that disagrees with the search raises at once. A
    comparator that fails its check strobes still gets its threshold, with the failure listed.
    """
    time, vdd, windows, table, latches, errs = read_decisions(vectors)
    thresholds, saturated, failures = [], [], []
    for index, row in enumerate(table):
        offset, edge, failure = search_one(time, vdd, windows, row, latches[index],
                                           errs[index], index + 1)
        if failure:
            failures.append(failure)
        thresholds.append(THETA_MV[index] + offset)
        saturated.append(edge)
    return thresholds, saturated, failures


def evaluate_shared(vectors, k):
    """Threshold (mV), saturation flag and check failure of comparator k on the shared input.

    Every comparator must decide at every strobe, since the others' kick is what the mode
    measures, but only comparator k is searched and checked against its ERR node and latch.
    """
    time, vdd, windows, table, latches, errs = read_decisions(vectors)
    offset, edge, failure = search_one(time, vdd, windows, table[k - 1], latches[k - 1],
                                       errs[k - 1], k)
    return THETA_MV[k - 1] + offset, edge, failure, table


# RUN

def start(directory, shared=None, stiff=False, extra_saves=(), common_mode_mv=0.0,
          input_farads=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    for name in (DECK, RAW, LOG):
        (directory / name).unlink(missing_ok=True)
    if shared:
        text = shared_deck_text(TEMPLATE.read_text(), header, netlist, shared)
    elif stiff:
        text = stiff_deck_text(TEMPLATE.read_text(), header, netlist)
    elif common_mode_mv or input_farads:
        text = input_deck_text(TEMPLATE.read_text(), header, netlist, common_mode_mv,
                               input_farads, extra_saves)
    else:
        text = deck_text(TEMPLATE.read_text(), header, netlist, extra_saves)
    (directory / DECK).write_text(text)

    with open(directory / LOG, "w") as log:
        return subprocess.Popen(["ngspice", "-b", DECK], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(directory, process):
    status = process.wait()
    if status:
        raise RuntimeError(f"ngspice exited with status {status}, see {directory / LOG}")
    check_log((directory / LOG).read_text(errors="replace"))
    return rawfile.read(directory / RAW)


def run(directory, shared=None, common_mode_mv=0.0):
    return finish(directory, start(directory, shared, common_mode_mv=common_mode_mv))


def main_shared(directory, k):
    threshold, edge, failure, table = evaluate_shared(run(directory, k).vectors, k)
    for index, row in enumerate(table, start=1):
        if index != k:
            print(f"comparator {index} decided {''.join(str(value) for value in row)}")
    if failure:
        print(f"comparator {k} searched to {threshold:.2f} mV on the shared input")
        raise RuntimeError(failure)

    print(f"shared_threshold_{k}_mv = {threshold:.2f}")
    if edge:
        print(f"comparator {k} reached the edge of the +-{SPAN_MV:.0f} mV search")
    return 0


def shared_shift(eighth, shared):
    """Worst distance (mV) between shared-input and one-eighth-share thresholds, and its k.

    Both are maps from comparator number to threshold in mV, over the same comparators.
    """
    if not shared or set(shared) != set(eighth):
        raise ValueError(f"shared thresholds for {sorted(shared)}, "
                         f"one-eighth thresholds for {sorted(eighth)}")
    shifts = {k: shared[k] - eighth[k] for k in sorted(shared)}
    worst = max(shifts, key=lambda k: abs(shifts[k]))
    return abs(shifts[worst]), worst, shifts


def main(arguments=()):
    parser = argparse.ArgumentParser(prog="python -m measure.search")
    parser.add_argument("--shared", type=int, metavar="K", choices=range(1, COUNT + 1),
                        help="search threshold K with all eight comparators on one input")
    parser.add_argument("--common-mode", type=float, default=0.0, metavar="MV",
                        help="move the input's common mode MV off VCM; the string keeps VCM")
    options = parser.parse_args(arguments)
    if options.common_mode and options.shared:
        parser.error("--common-mode applies to the one-eighth-share search alone")
    directory = Path(os.environ["SIGNOFF_DIR"])
    if options.shared:
        return main_shared(directory, options.shared)

    if options.common_mode:
        print(f"input common mode at VCM {options.common_mode:+g} mV")
    raw = run(directory, common_mode_mv=options.common_mode)
    thresholds, saturated, failures = evaluate(raw.vectors)
    if failures:
        for k, value in enumerate(thresholds, start=1):
            print(f"comparator {k} searched to {value:.2f} mV")
        raise RuntimeError("; ".join(failures))

    worst_index, worst = worst_error(thresholds)
    passed = all(abs(value - theta) <= LIMIT_MV for value, theta in zip(thresholds, THETA_MV))
    for k, value in enumerate(thresholds, start=1):
        print(f"threshold_{k}_mv = {value:.2f}")
    print(f"threshold_error_mv = {worst:.2f}")
    print(f"threshold_pass = {int(passed)}")

    # The model's modulator with this sample's thresholds and the corner's comparator noise
    sigma, _, _ = noise.estimate(directory / "noise", os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    print(f"comparator_noise_mv = {sigma:.4g}")
    print(f"sqnr_db = {modulator.sqnr_db(thresholds, sigma):.2f}")

    for k, edge in enumerate(saturated, start=1):
        if edge:
            print(f"comparator {k} reached the edge of the +-{SPAN_MV:.0f} mV search")
    if not passed:
        listing = ", ".join(f"{value:.2f}" for value in thresholds)
        sample = os.environ.get("SIGNOFF_SEED") or "without mismatch"
        print(f"sample {sample} misses (worst comparator {worst_index}): "
              f"thresholds {listing} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"search failed: {error}")
