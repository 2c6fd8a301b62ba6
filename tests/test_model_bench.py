import numpy as np
import pytest

from measure import model, rawfile
from model import agreement
from synthetic import THETA_MV, VDD, clock, held, write_raw

PERIOD = model.PERIOD


def model_ramp_vectors(levels_mv, ramp_thresholds_mv, vcm=0.9):
    """The model ramp's transient: inputs from the bench's own PWL, words from ramp thresholds."""
    cycles = model.SETTLE_CYCLES + len(levels_mv)
    time = np.linspace(0, cycles * PERIOD + 1e-6, cycles * 64 + 1)
    time = np.union1d(time, [c * PERIOD + offset for c in range(cycles + 1)
                             for offset in (-1e-9, 1e-9, 1e-6)])
    points_p = model.input_points(levels_mv, vcm, +1)
    points_n = model.input_points(levels_mv, vcm, -1)
    vectors = {"time": time, "v(clk)": clock(time, cycles), "v(vdd)": np.full_like(time, VDD),
               "v(vinp)": np.interp(time, *zip(*points_p)),
               "v(vinn)": np.interp(time, *zip(*points_n))}
    seen = np.concatenate([[levels_mv[0]] * model.SETTLE_CYCLES, levels_mv])
    rises = [(c + 0.5) * PERIOD for c in range(cycles)]
    for k, threshold in enumerate(ramp_thresholds_mv, start=1):
        changes = [(rise + 1e-6, VDD * (value > threshold)) for rise, value in zip(rises, seen)]
        vectors[f"v(t{k})"] = held(time, changes)
    return vectors


def test_levels_step_through_each_model_threshold_off_its_value():
    thresholds = THETA_MV + np.array([3.0, -2.0, 0.5, 0.0, 1.0, -4.0, 2.0, 6.0])
    pieces = model.ramp_pieces(thresholds)
    assert len(pieces) == 2
    levels = np.concatenate(pieces)
    assert levels[0] == -600.0 and levels[-1] == 600.0
    assert len(levels) == 2 + 8 * 8
    for threshold in thresholds:
        near = levels[np.abs(levels - threshold) < 10]
        assert len(near) == 8
        assert np.min(np.abs(near - threshold)) == pytest.approx(1.0)
        assert np.max(np.abs(near - threshold)) == pytest.approx(7.0)
        assert np.max(np.diff(near)) == pytest.approx(2.0)


def test_each_piece_holds_four_windows_in_order():
    pieces = model.ramp_pieces(THETA_MV)
    for number, piece in enumerate(pieces):
        inside = piece[np.abs(piece) < 600.0]
        assert len(inside) == 32
        assert inside[0] == pytest.approx(THETA_MV[4 * number] - 7.0)
        assert inside[-1] == pytest.approx(THETA_MV[4 * number + 3] + 7.0)


def test_levels_refuse_thresholds_that_overlap():
    with pytest.raises(ValueError):
        model.ramp_pieces(np.array([-525.0, -375.0, -225.0, -75.0, 75.0, 85.0, 375.0, 525.0]))


def test_each_strobe_sees_its_own_level(tmp_path):
    levels = np.concatenate(model.ramp_pieces(THETA_MV))
    vectors = model_ramp_vectors(levels, THETA_MV + 2.0)
    write_raw(tmp_path / "model_ramp.raw", vectors)
    inputs, words = model.ramp_words(rawfile.read(tmp_path / "model_ramp.raw").vectors, levels)
    assert inputs == pytest.approx(levels, abs=1e-6)
    worst, distance = agreement.model_ramp_mv(THETA_MV, inputs, words)
    assert 2.0 <= worst <= 3.0 + 1e-9


def test_a_ramp_with_a_missing_strobe_fails(tmp_path):
    levels = np.concatenate(model.ramp_pieces(THETA_MV))
    vectors = model_ramp_vectors(levels, THETA_MV)
    cut = vectors["time"] < vectors["time"][-1] - 2 * PERIOD
    write_raw(tmp_path / "model_ramp.raw", {name: value[cut] for name, value in vectors.items()})
    with pytest.raises(ValueError, match="strobes read"):
        model.ramp_words(rawfile.read(tmp_path / "model_ramp.raw").vectors, levels)


def test_an_input_off_its_level_fails():
    levels = np.concatenate(model.ramp_pieces(THETA_MV))
    vectors = model_ramp_vectors(levels, THETA_MV)
    vectors["v(vinp)"] = vectors["v(vinp)"] + 1e-3
    with pytest.raises(ValueError, match="off the level"):
        model.ramp_words(vectors, levels)


def test_a_truncated_raw_file_fails(tmp_path):
    levels = np.concatenate(model.ramp_pieces(THETA_MV))
    path = tmp_path / "model_ramp.raw"
    write_raw(path, model_ramp_vectors(levels, THETA_MV))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 5000])
    with pytest.raises(ValueError, match="truncated"):
        model.ramp_words(rawfile.read(path).vectors, levels)


def test_shared_kick_is_signed_by_the_others_decisions():
    on_string = THETA_MV + 1.0
    kick = model.shared_kick(on_string, on_string[0] - 3.5, on_string[-1] + 7.0)
    assert kick[-1] == pytest.approx(7.0)
    assert kick[0] == pytest.approx(-3.5)
    # threshold 5: four of the others decide 1 and three decide 0
    assert kick[4] == pytest.approx(4 * 1.0 - 3 * 0.5)


def test_shared_kick_in_both_orders():
    on_string = THETA_MV.copy()
    low_first = model.shared_kick(on_string, on_string[0] + 7.0, on_string[-1] - 3.5)
    assert low_first[0] == pytest.approx(7.0)
    assert low_first[-1] == pytest.approx(-3.5)
