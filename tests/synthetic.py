"""Synthetic transients for the measurement tests, written as ngspice binary raw files."""

import numpy as np

PERIOD = 31.25e-6
VDD = 1.8
THETA_MV = np.array([-525.0, -375.0, -225.0, -75.0, 75.0, 225.0, 375.0, 525.0])


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulse(time, edges, edge=2e-9, high=VDD):
    """High between each (rise, fall) pair, with linear edges."""
    points = [(time[0], 0.0)]
    for rise, fall in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    points.append((time[-1], 0.0))
    return pwl(time, points)


def held(time, changes, start=0.0):
    """A level that steps to each (time, value) and holds, with 2 ns edges."""
    points = [(time[0], start)]
    level = start
    for when, value in changes:
        points += [(when - 1e-9, level), (when + 1e-9, value)]
        level = value
    points.append((time[-1], level))
    return pwl(time, points)


def clock(time, cycles):
    return pulse(time, [((c - 0.5) * PERIOD, c * PERIOD) for c in range(1, cycles + 1)])


def write_raw(path, vectors):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = ["Title: synthetic test data", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(data)}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii"))
        stream.write(data.tobytes())


# RAMP

def ramp_vectors(thresholds_mv, cycles=240, start_mv=-597.5, step_mv=5.0, inverted=False,
                 settle=0, codes=None):
    """Ramp bench: the input steps while CLK is high, the word changes after each strobe.

    The first settle cycles hold the first input with every bit high, as a string at 0 V would.
    The encoder's code takes each cycle's number of ones 5 ns after CLK falls, or the value
    given in codes for that cycle.
    """
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * 64 + 1)
    time = np.union1d(time, [c * PERIOD + offset for c in range(cycles + 1)
                             for offset in (-1e-9, 1e-9, 4e-9, 6e-9)])
    inputs = start_mv + step_mv * np.maximum(np.arange(cycles) - settle, 0)
    rises = [(c - 0.5) * PERIOD for c in range(1, cycles + 1)]
    falls = [c * PERIOD for c in range(1, cycles + 1)]

    # the input moves a quarter cycle after each strobe, so a swapped edge reads the next value
    steps = [(rise + PERIOD / 4, value) for rise, value in zip(rises[:-1], inputs[1:])]
    differential = held(time, steps, start=inputs[0])
    vectors = {"time": time, "v(clk)": clock(time, cycles),
               "v(vinp)": 0.9 + 5e-4 * differential, "v(vinn)": 0.9 - 5e-4 * differential,
               "v(vdd)": np.full_like(time, VDD)}
    ones = np.zeros(cycles, dtype=int)
    for k, threshold in enumerate(thresholds_mv, start=1):
        above = inputs > threshold
        bits = ~above if inverted else above
        bits[:settle] = True
        ones += bits
        changes = [(rise + 1e-6, VDD * bit) for rise, bit in zip(rises, bits)]
        vectors[f"v(t{k})"] = held(time, changes)

    codes = ones if codes is None else np.asarray(codes, dtype=int)
    for i in range(4):
        changes = [(fall + 5e-9, VDD * ((code >> i) & 1)) for fall, code in zip(falls, codes)]
        vectors[f"v(code{i})"] = held(time, changes)
    return vectors, inputs[settle:]


# STARTUP

def taps_ideal(vrefp=1.2, vrefn=0.6, vcm=0.9):
    taps = {}
    for k, theta in enumerate(THETA_MV, start=1):
        share = abs(theta) / 600.0
        high, low = (vrefp, vrefn) if theta > 0 else (vrefn, vrefp)
        taps[f"rp{k}"] = vcm + share * (high - vcm)
        taps[f"rn{k}"] = vcm + share * (low - vcm)
    return taps


def startup_vectors(cycles=20, ratio=0.1, dead=False, code=5, code_from=3, tap_offsets=None):
    """Power-up: taps approach their fixed points by ratio each cycle, or stay at 0 V."""
    points_per_cycle = 64
    time = np.linspace(0, (cycles + 0.75) * PERIOD, int((cycles + 0.75) * points_per_cycle) + 1)
    vectors = {"time": time, "v(clk)": clock(time, cycles), "v(vdd)": np.full_like(time, VDD),
               "v(vrefp)": np.full_like(time, 1.2), "v(vrefn)": np.full_like(time, 0.6),
               "v(vcm)": np.full_like(time, 0.9)}
    offsets = tap_offsets or {}
    cycle = np.floor(time / PERIOD)  # taps move at each CLK fall
    for name, target in taps_ideal().items():
        final = target + offsets.get(name, 0.0)
        wave = final * (1 - ratio ** cycle)
        vectors[f"v(xq.{name})"] = np.zeros_like(time) if dead else wave
    rises = [(c - 0.5) * PERIOD for c in range(1, cycles + 1)]
    for k in range(1, 9):
        changes = [(rise + 1e-6, VDD * (c >= code_from and k <= code))
                   for c, rise in enumerate(rises, start=1)]
        vectors[f"v(t{k})"] = held(time, changes)
    return vectors


# SEARCH

SETTLE = 2
STEPS_MV = (32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5)
CHECK_MV = (10.0, 10.0, -10.0)
STROBE_WIDTH = 300e-9


def search_points(offset_mv):
    """Test points (mV from theta) and decisions of an ideal bisection."""
    point, points, decisions = 0.0, [], []
    for step in range(len(STEPS_MV) + 1):
        decision = point > offset_mv
        points.append(point)
        decisions.append(decision)
        if step < len(STEPS_MV):
            point += -STEPS_MV[step] if decision else STEPS_MV[step]
    return points, decisions


def search_vectors(offsets_mv, unreset=None, silent=None, err_slip=None, stop=None,
                   alternating=None):
    """Search bench: CLK, STROBE, probe, each comparator's outputs, latch and ERR node.

    unreset = (comparator, step) leaves that step's fired output high from the step before;
    silent = (comparator, step) fires neither output, so the latch keeps its old value;
    err_slip = (comparator, mV) offsets that ERR node; stop truncates the transient (s);
    alternating = comparator that decides the opposite of its last decision whatever its input.
    """
    searched = len(STEPS_MV) + 1
    cycles = SETTLE + searched + len(CHECK_MV)
    end = cycles * PERIOD + 2e-6
    rises = [(c - 0.5) * PERIOD for c in range(1, cycles + 1)]
    grid = np.arange(0, end + 1e-12, 25e-9)
    marks = [r + d for r in rises for d in (-2e-9, 0, 5e-9, 100e-9, 104e-9, STROBE_WIDTH,
                                            STROBE_WIDTH + 20e-9, STROBE_WIDTH + 24e-9)]
    time = np.union1d(grid, marks)
    time = time[time <= end]

    probe = [(0.0, 0.0)]
    level = 0.0
    for cycle, value in enumerate(CHECK_MV, start=SETTLE + searched + 1):
        if value != level:
            window = (cycle - 1) * PERIOD + 0.5e-6
            probe += [(window, 1e-3 * level), (window + 1e-6, 1e-3 * value)]
            level = value
    probe.append((end, 1e-3 * level))

    vectors = {"time": time, "v(clk)": clock(time, cycles),
               "v(vdd)": np.full_like(time, VDD),
               "v(strobe)": pulse(time, [(r + 2.5e-9, r + STROBE_WIDTH) for r in rises],
                                  edge=5e-9),
               "v(probe)": pwl(time, probe)}
    for index, offset in enumerate(offsets_mv, start=1):
        points, decisions = search_points(offset)
        final = points[-1] + (-0.25 if decisions[-1] else 0.25)
        checks = [final + value > offset for value in CHECK_MV]
        cycle_decisions = [True] * SETTLE + decisions + checks
        if alternating == index:
            cycle_decisions = [cycle % 2 == 0 for cycle in range(cycles)]
            points, final = search_points(0.0)[0], None
            point = 0.0
            for step, decision in enumerate(cycle_decisions[SETTLE:SETTLE + searched]):
                points[step] = point
                if step < len(STEPS_MV):
                    point += -STEPS_MV[step] if decision else STEPS_MV[step]
            final = points[-1] + (-0.25 if cycle_decisions[SETTLE + searched - 1] else 0.25)
        plus, minus, latch, err = [], [], [], [(0.0, 0.0)]
        for cycle, (rise, decision) in enumerate(zip(rises, cycle_decisions), start=1):
            step = cycle - SETTLE - 1
            fire_start, fire_end = rise + 100e-9, rise + STROBE_WIDTH + 20e-9
            if silent == (index, step):
                continue
            if unreset == (index, step):
                fire_start = rise - 2e-6
            (plus if decision else minus).append((fire_start, fire_end))
            latch.append((rise + 150e-9, VDD * decision))
            if 0 <= step < searched:
                following = points[step + 1] if step + 1 < searched else final
                window = cycle * PERIOD + 0.5e-6
                err += [(window, 1e-3 * points[step]), (window + 1.02e-6, 1e-3 * following)]
        err.append((end, err[-1][1]))
        vectors[f"v(outp{index})"] = pulse(time, plus, edge=4e-9)
        vectors[f"v(outn{index})"] = pulse(time, minus, edge=4e-9)
        vectors[f"v(q{index})"] = held(time, latch)
        slip = 1e-3 * err_slip[1] if err_slip and err_slip[0] == index else 0.0
        vectors[f"v(err{index})"] = pwl(time, err) + slip
    if stop is not None:
        keep = time <= stop
        vectors = {name: wave[keep] for name, wave in vectors.items()}
    return vectors


class FinishedProcess:
    """Stands in for a subprocess.Popen whose command has already ended with status."""

    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status

    def poll(self):
        return self.status
