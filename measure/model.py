"""Model bench: the quantizer model from its block benches against a ramp of the whole quantizer.

The blocks run first, side by side, at the corner that signoff gives: the threshold search on
the string, with its taps (extracted C1, C2 and C0 for the charge-sharing equation), the
search on ideal taps and input (the comparator's offset and the kick on its own taps and
input), the search of the outermost thresholds with all eight comparators on one input (the
kick of the other seven on the shared input), and the comparator's noise. The ramp of the
whole quantizer then steps through a window about each model threshold, in two pieces that
run side by side.
"""

import os
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure import THETA_MV, noise, rawfile, search, spice, taps
from measure.waves import require, strobe_samples
from model import agreement, modulator, quantizer

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "model_ramp.sp"
PERIOD = 31.25e-6
SETTLE_CYCLES = 2  # cycles ahead of the ramp from taps at their ideal values, not judged
COUNT = len(THETA_MV)
STEP_MV = 2.0
# Odd millivolts about each model threshold, so that no strobe falls on it (design review, R5).
# On this grid a transition more than 7 mV from the model gives a far edge of 9 mV or more,
# past the specification's 8 mV, so the window stops at 7 mV. A transition outside it gets a
# bracket that reaches into the next window, which fails all the same.
OFFSETS_MV = np.arange(-7.0, 7.0 + STEP_MV / 2, STEP_MV)
REACH_MV = 600.0  # one level each end, so that every comparator reads both 0 and 1
# Each piece repeats the settle cycles, so two pieces of four thresholds; four pieces of two
# cost four more cycles a corner.
PER_PIECE = 4
LEVEL_EDGE = 1e-6  # input moves over 1 us, starting at each CLK fall
INPUT_TOLERANCE_MV = 0.5
RAW = "model_ramp.raw"


# RAMP

def ramp_pieces(model_mv):
    """Differential input (mV) of each judged cycle, in pieces that each rise through
    PER_PIECE model thresholds in fine steps; end to end the pieces make one rising ramp."""
    windows = [value + OFFSETS_MV for value in model_mv]
    pieces = [np.concatenate(windows[first:first + PER_PIECE])
              for first in range(0, len(windows), PER_PIECE)]
    pieces[0] = np.concatenate([[-REACH_MV], pieces[0]])
    pieces[-1] = np.concatenate([pieces[-1], [REACH_MV]])
    if not np.all(np.diff(np.concatenate(pieces)) > 0):
        raise ValueError("the model's thresholds leave no rising ramp within +-600 mV")
    return pieces


def input_points(levels_mv, vcm, sign):
    """PWL points of one input side: level i holds over strobe SETTLE_CYCLES + i."""
    levels = np.concatenate([[levels_mv[0]] * SETTLE_CYCLES, levels_mv])
    points = [(0.0, vcm + sign * 0.5e-3 * levels[0])]
    for cycle in range(1, len(levels)):
        fall = cycle * PERIOD  # CLK falls at the end of each period
        points += [(fall, vcm + sign * 0.5e-3 * levels[cycle - 1]),
                   (fall + LEVEL_EDGE, vcm + sign * 0.5e-3 * levels[cycle])]
    return points


def initial_state():
    """The .ic lines that start every tap at its ideal value and every latch reset."""
    taps = " ".join(f"v(xq.rp{k})={{vcm{0.5e-3 * theta:+g}}} v(xq.rn{k})={{vcm{-0.5e-3 * theta:+g}}}"
                    for k, theta in enumerate(THETA_MV, start=1))
    latches = " ".join(f"v(t{k})=0 v(xq.tb{k})={{vdd}}" for k in range(1, COUNT + 1))
    return f".ic {taps}\n.ic {latches}"


def ramp_deck(header, netlist, levels_mv, vcm):
    def pwl(points):
        return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)

    cycles = SETTLE_CYCLES + len(levels_mv)
    return Template(TEMPLATE.read_text()).substitute(
        header=header, netlist=netlist, root=ROOT, start=initial_state(),
        inp=pwl(input_points(levels_mv, vcm, +1)), inn=pwl(input_points(levels_mv, vcm, -1)),
        tstop=f"{cycles * PERIOD + 1e-6:.9g}", raw=RAW)


def ramp_words(vectors, levels_mv):
    """Inputs and words of the judged cycles, checked against the levels that were asked for."""
    names = ["time", "v(clk)", "v(vinp)", "v(vinn)", "v(vdd)"] + [f"v(t{k})" for k in range(1, 9)]
    time, clk, vinp, vinn, vdd, *bits = require(vectors, names)
    inputs, words = strobe_samples(time, clk, vinp, vinn, vdd, bits)
    expected = SETTLE_CYCLES + len(levels_mv)
    if len(inputs) != expected:
        raise ValueError(f"{len(inputs)} strobes read, {expected} expected")
    inputs, words = inputs[SETTLE_CYCLES:], words[SETTLE_CYCLES:]
    miss = np.max(np.abs(inputs - levels_mv))
    if miss > INPUT_TOLERANCE_MV:
        raise ValueError(f"a strobe saw its input {miss:.2f} mV off the level asked for")
    return inputs, words


def run_ramp(folder, header, netlist, pieces, vcm):
    """Runs the ramp's pieces side by side, each from power-up; inputs and words end to end."""
    started = []
    try:
        for number, levels in enumerate(pieces, start=1):
            piece = folder / f"ramp{number}"
            piece.mkdir(parents=True, exist_ok=True)
            started.append((piece, spice.start(piece, "model_ramp.sp",
                                               ramp_deck(header, netlist, levels, vcm))))
        for piece, process in started:
            spice.finish(piece, "model_ramp.sp", process)
    finally:
        for _, process in started:
            if process.poll() is None:
                process.kill()
    read = [ramp_words(rawfile.read(piece / RAW).vectors, levels)
            for (piece, _), levels in zip(started, pieces)]
    return np.concatenate([inputs for inputs, _ in read]), np.concatenate([words for _, words in read])


# BLOCKS

# The search on the string also saves its taps, so that the tap error subtracted from its
# thresholds is the one of the same run.
SEARCHES = {"search": {"extra_saves": taps.tap_vectors()}, "stiff": {"stiff": True},
            "shared1": {"shared": 1}, f"shared{COUNT}": {"shared": COUNT}}


def start_searches(folder):
    """Starts the four searches side by side; the taps and the noise run while they do."""
    started = {}
    for name, arguments in SEARCHES.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        started[name] = (folder / name, search.start(folder / name, **arguments))
    return started


def thresholds(folder, process):
    """Eight thresholds (mV) of a search on the string or on ideal taps and input, and its
    vectors."""
    raw = search.finish(folder, process)
    found, saturated, failures = search.evaluate(raw.vectors)
    if failures or any(saturated):
        raise RuntimeError(f"search in {folder.name} failed: " + "; ".join(failures or ["edge"]))
    return np.array(found), raw.vectors


def shared_threshold(folder, process, k):
    """Threshold k (mV) with all eight comparators on one input."""
    raw = search.finish(folder, process)
    found, edge, failure, _ = search.evaluate_shared(raw.vectors, k)
    if failure or edge:
        raise RuntimeError(f"shared-input search of comparator {k} failed: {failure or 'edge'}")
    return found


def shared_kick(on_string, shared_low, shared_high):
    """Shift of each threshold by the kick of the other seven comparators on the shared input.

    Each of the others is taken to kick the shared input by the same amount, signed by its
    decision: at threshold 8 all seven decide 1, at threshold 1 all seven decide 0, and at
    threshold k, k - 1 decide 1 and 8 - k decide 0.
    """
    per_one = (shared_high - on_string[-1]) / (COUNT - 1)
    per_zero = (shared_low - on_string[0]) / (COUNT - 1)
    ones = np.arange(COUNT)
    return ones * per_one + (COUNT - 1 - ones) * per_zero


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, levels = taps.corner()
    theta = np.array(THETA_MV)

    started = start_searches(folder)
    try:
        (folder / "taps").mkdir(parents=True, exist_ok=True)
        caps = taps.capacitances(spice.run(folder / "taps", "taps_ac.sp",
                                           taps.ac_deck(header, [netlist])))
        sigma, decision, _ = noise.estimate(folder / "noise", header, netlist, vdd)
        on_string, vectors = thresholds(*started["search"])
        on_ideal, _ = thresholds(*started["stiff"])
        shared_low = shared_threshold(*started["shared1"], 1)
        shared_high = shared_threshold(*started[f"shared{COUNT}"], COUNT)
    finally:
        for _, process in started.values():
            if process.poll() is None:
                process.kill()
    # the taps at the search's last strobe, a check strobe
    figures, _ = taps.measure(vectors, caps, levels, vdd, cycles=2)
    charge_error = np.array([figures[f"charge_error_cmp{k}_mv"] for k in range(1, COUNT + 1)])
    tap_error = np.array([figures[f"ref_error_cmp{k}_mv"] for k in range(1, COUNT + 1)])

    # Tap error from the charge-sharing equation; offset on ideal taps and inputs; kick is what
    # the string and the one-eighth input share add beyond the tap's own error, and what the
    # other comparators add on the shared input.
    offset = on_ideal - theta
    own_kick = on_string - on_ideal - tap_error
    input_kick = shared_kick(on_string, shared_low, shared_high)
    model = quantizer.model_thresholds(charge_error, offset, own_kick + input_kick)

    inputs, words = run_ramp(folder, header, netlist, ramp_pieces(model), levels["vcm"])
    worst, distance = agreement.model_ramp_mv(model, inputs, words)
    low, high = agreement.brackets(inputs, words)

    print("comparator  charge mV  offset mV  own kick mV  shared kick mV  model mV"
          "   ramp bracket mV    far edge mV")
    for k in range(COUNT):
        print(f"{k + 1:10d}  {charge_error[k]:+9.2f}  {offset[k]:+9.2f}  {own_kick[k]:+11.2f}  "
              f"{input_kick[k]:+14.2f}  {model[k]:+8.2f}  {low[k]:+8.2f} {high[k]:+8.2f}  "
              f"{distance[k]:11.2f}")
    print(f"comparator noise {sigma:.3f} mV rms (estimate), decision {decision * 1e9:.1f} ns")
    for k in range(COUNT):
        print(f"model_threshold_{k + 1}_mv = {model[k]:.2f}")
    print(f"comparator_noise_mv = {sigma:.4g}")
    # the shared input against the one-eighth share, for the project's shared-input row
    print(f"shared_shift_1_mv = {abs(shared_low - on_string[0]):.2f}")
    print(f"shared_shift_8_mv = {abs(shared_high - on_string[-1]):.2f}")
    print(f"model_sqnr_db = {modulator.sqnr_db(model, sigma):.2f}")
    print(f"model_ramp_mv = {worst:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as problem:
        sys.exit(f"model: {problem}")
