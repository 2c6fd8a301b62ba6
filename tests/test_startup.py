import numpy as np
import pytest

from measure import startup
from synthetic import startup_vectors, taps_ideal, write_raw


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line), lines


def test_fixed_points_are_the_ideal_taps():
    points = startup.fixed_points(1.2, 0.6, 0.9)
    for name, value in taps_ideal().items():
        assert points[name] == pytest.approx(value)
    assert points["rp8"] - points["rn8"] == pytest.approx(0.525)
    assert points["rp1"] - points["rn1"] == pytest.approx(-0.525)
    assert points["rp5"] - points["rn5"] == pytest.approx(0.075)


def test_worst_tap_in_either_order():
    assert startup.worst_tap({"rp1": 1.0, "rn1": -5.0}) == ("rn1", 5.0)
    assert startup.worst_tap({"rn1": -5.0, "rp1": 1.0}) == ("rn1", 5.0)
    assert startup.worst_tap({"rp1": 4.0, "rn1": -2.0}) == ("rp1", 4.0)
    assert startup.worst_tap({"rn1": -2.0, "rp1": 4.0}) == ("rp1", 4.0)


def test_startup_cycles_counts_from_the_last_unsettled_cycle():
    assert startup.startup_cycles([False, True, False, True, True]) == 4
    assert startup.startup_cycles([True, True, True]) == 1
    assert startup.startup_cycles([True, True, False]) == 4
    assert startup.startup_cycles([False] * 20) == 21


def test_converging_string_settles(tmp_path, capsys):
    write_raw(tmp_path / "startup.raw", startup_vectors())
    startup.main(["--raw", str(tmp_path / "startup.raw")])
    values, _ = figures(capsys)
    assert values == {"startup_cycles": "4"}


def test_late_code_holds_startup_back(tmp_path, capsys):
    write_raw(tmp_path / "startup.raw", startup_vectors(code_from=9))
    startup.main(["--raw", str(tmp_path / "startup.raw")])
    assert figures(capsys)[0]["startup_cycles"] == "9"


def test_wrong_code_never_settles(tmp_path, capsys):
    write_raw(tmp_path / "startup.raw", startup_vectors(code=4))
    startup.main(["--raw", str(tmp_path / "startup.raw")])
    values, lines = figures(capsys)
    assert values["startup_cycles"] == "21"
    assert any(line.startswith("never settled") for line in lines)


def test_dead_string_fails(tmp_path, capsys):
    write_raw(tmp_path / "startup.raw", startup_vectors(dead=True))
    startup.main(["--raw", str(tmp_path / "startup.raw")])
    values, lines = figures(capsys)
    assert int(values["startup_cycles"]) > 16
    assert any(line.startswith("never settled") for line in lines)


@pytest.mark.parametrize("offset_mv, settled", [(2.9, True), (3.1, False), (-3.1, False)])
def test_one_tap_offset_against_the_limit(tmp_path, capsys, offset_mv, settled):
    vectors = startup_vectors(tap_offsets={"rn6": 1e-3 * offset_mv})
    write_raw(tmp_path / "startup.raw", vectors)
    startup.main(["--raw", str(tmp_path / "startup.raw")])
    result = int(figures(capsys)[0]["startup_cycles"])
    assert (result <= 16) == settled


def test_short_run_raises(tmp_path):
    write_raw(tmp_path / "startup.raw", startup_vectors(cycles=10))
    with pytest.raises(ValueError, match="cycles"):
        startup.main(["--raw", str(tmp_path / "startup.raw")])


def test_missing_tap_raises(tmp_path):
    vectors = startup_vectors()
    del vectors["v(xq.rn8)"]
    write_raw(tmp_path / "startup.raw", vectors)
    with pytest.raises(ValueError, match="xq.rn8"):
        startup.main(["--raw", str(tmp_path / "startup.raw")])


def test_cycle_states_use_measured_references():
    taps = {name: np.array([value]) for name, value in taps_ideal(vrefp=1.21).items()}
    refs = {"vrefp": np.array([1.21]), "vrefn": np.array([0.6]), "vcm": np.array([0.9])}
    words = np.array([[1, 1, 1, 1, 1, 0, 0, 0]])
    assert startup.cycle_states(taps, refs, words)[0][0]
    refs["vrefp"] = np.array([1.2])
    assert not startup.cycle_states(taps, refs, words)[0][0]
