from pathlib import Path

import numpy as np
import pytest

from measure import search
from model import modulator
from synthetic import THETA_MV, FinishedProcess, search_points, search_vectors, write_raw

CASES = Path(__file__).parent / "cases"
OFFSETS_MV = [3.3, -12.1, 40.2, -0.2, 0.1, 63.9, -44.6, 17.77]


def test_schedule_matches_the_synthetic_bench():
    assert search.decision_cycles() == list(range(3, 11))
    assert search.check_cycles() == list(range(11, 14))
    assert search.STEPS_MV == (32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5)
    assert [1e3 * level for level in search.probe_levels()] == pytest.approx(
        [10.0, 10.0, -10.0])
    windows = search.schedule()[1:]
    for index, step in enumerate(search.STEPS_MV + (0.25,)):
        start, rise, top, end = windows[4 * index: 4 * index + 4]
        area = 0.5 * (rise[0] - start[0] + end[0] - top[0]) * rise[1] + (top[0] - rise[0]) * rise[1]
        assert area == pytest.approx(1e-3 * step)


def test_bisect_brackets_the_threshold():
    for offset in [0.3, -0.3, 12.6, -31.9, 63.2, -63.2, 0.0]:
        points, decisions = search_points(offset)
        found_points, estimate, saturated = search.bisect(np.array(decisions, dtype=int))
        np.testing.assert_allclose(found_points, points)
        assert abs(estimate - offset) <= 0.25
        assert not saturated


def test_bisect_reports_an_out_of_range_threshold():
    _, decisions = search_points(80.0)
    _, estimate, saturated = search.bisect(np.array(decisions, dtype=int))
    assert saturated and estimate == pytest.approx(63.75)


def test_bisect_rejects_impossible_decisions():
    with pytest.raises(ValueError):
        search.bisect(np.array([1, 0, -1, 1, 0, 1, 0, 1]))


def test_worst_error_in_either_order():
    low = list(THETA_MV)
    low[0] -= 30.0
    low[7] += 10.0
    assert search.worst_error(low) == (1, pytest.approx(30.0))
    high = list(THETA_MV)
    high[0] -= 10.0
    high[7] += 30.0
    assert search.worst_error(high) == (8, pytest.approx(30.0))


def test_evaluate_recovers_every_threshold():
    thresholds, saturated, failures = search.evaluate(search_vectors(OFFSETS_MV))
    assert failures == []
    errors = np.array(thresholds) - (THETA_MV + np.array(OFFSETS_MV))
    assert np.all(np.abs(errors) <= 0.25)
    assert saturated == [False] * 5 + [True] + [False] * 2


def test_output_not_reset_is_a_stale_decision():
    message = r"comparator 3 step 4 \(strobe at 203.12\d us\): output not reset"
    with pytest.raises(RuntimeError, match=message):
        search.evaluate(search_vectors(OFFSETS_MV, unreset=(3, 4)))


def test_silent_comparator_is_a_stale_decision():
    with pytest.raises(RuntimeError, match=r"comparator 5 step 4 .*: no output fired"):
        search.evaluate(search_vectors(OFFSETS_MV, silent=(5, 4)))


def test_alternating_comparator_fails_the_check_strobes():
    _, _, failures = search.evaluate(search_vectors(OFFSETS_MV, alternating=4))
    assert len(failures) == 1
    assert failures[0].startswith("comparator 4: decisions 1 0 1 at +10 +10 -10 mV")


def test_main_fails_on_an_alternating_comparator(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "", search_vectors(OFFSETS_MV, alternating=4))
    with pytest.raises(RuntimeError, match="does not follow the input"):
        search.main()
    assert " = " not in capsys.readouterr().out


def test_check_strobe_not_reset_is_stale():
    with pytest.raises(RuntimeError, match=r"comparator 2 step 9 .*: output not reset"):
        search.evaluate(search_vectors(OFFSETS_MV, unreset=(2, 9)))


def test_err_node_must_follow_the_decisions():
    with pytest.raises(RuntimeError, match="comparator 2: step .*ERR node"):
        search.evaluate(search_vectors(OFFSETS_MV, err_slip=(2, 0.2)))


def test_transient_stopping_at_step_4_fails():
    stop = search.rise_time(search.decision_cycles()[4]) + 200e-9
    with pytest.raises(RuntimeError, match="transient stops"):
        search.evaluate(search_vectors(OFFSETS_MV, stop=stop))


def test_aborted_log_fails():
    with pytest.raises(RuntimeError, match="Timestep too small"):
        search.check_log((CASES / "search_abort.log").read_text())


def test_clean_log_passes():
    search.check_log("Note: Compatibility modes selected: hs a\nNo. of Data Rows : 2155\n")


def test_deck_fills_every_placeholder():
    text = search.deck_text(search.TEMPLATE.read_text(), "/h/header.spice", "/h/cells.spice")
    assert "${" not in text
    assert ".include /h/header.spice" in text
    assert "theta8=0.525" in text and "theta1=-0.525" in text
    assert text.count(" cmp\n") == 8 and text.count(" srlatch\n") == 8


NOISE_MV = 0.2


def fake_run(tmp_path, monkeypatch, log_text, vectors, status=0):
    def popen(command, cwd, stdout, stderr):
        stdout.write(log_text)
        write_raw(Path(cwd) / search.RAW, vectors)
        return FinishedProcess(status)

    monkeypatch.setattr(search.subprocess, "Popen", popen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(search.noise, "estimate", lambda *arguments: (NOISE_MV, 18e-9, None))
    monkeypatch.setenv("SIGNOFF_SEED", "7")


def test_main_prints_thresholds(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, "No. of Data Rows : 9000\n", search_vectors(OFFSETS_MV))
    search.main()
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(values) == ({"threshold_error_mv", "threshold_pass", "comparator_noise_mv",
                            "sqnr_db"} | {f"threshold_{k}_mv" for k in range(1, 9)})
    assert float(values["comparator_noise_mv"]) == pytest.approx(NOISE_MV)
    assert float(values["threshold_error_mv"]) == pytest.approx(63.75)
    assert values["threshold_pass"] == "0"
    assert any(line.startswith("sample 7 misses") for line in lines)
    assert any(line.startswith("comparator 6 reached the edge") for line in lines)


def test_main_passes_a_good_sample(tmp_path, monkeypatch, capsys):
    offsets = [5.0, -44.0, 12.0, 0.0, -3.0, 44.2, 7.0, -1.0]
    fake_run(tmp_path, monkeypatch, "", search_vectors(offsets))
    search.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                  if " = " in line)
    assert values["threshold_pass"] == "1"
    assert 44.0 <= float(values["threshold_error_mv"]) <= 44.5


def test_main_prints_the_sqnr_of_its_own_thresholds(tmp_path, monkeypatch, capsys):
    offsets = [5.0, -44.0, 12.0, 0.0, -3.0, 44.2, 7.0, -1.0]
    fake_run(tmp_path, monkeypatch, "", search_vectors(offsets))
    search.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                  if " = " in line)
    thresholds = [float(values[f"threshold_{k}_mv"]) for k in range(1, 9)]
    expected = modulator.sqnr_db(thresholds, NOISE_MV)
    assert float(values["sqnr_db"]) == pytest.approx(expected, abs=0.01)
    assert abs(expected - modulator.sqnr_db(THETA_MV, NOISE_MV)) > 0.1


def test_main_fails_on_a_run_aborted_at_step_4(tmp_path, monkeypatch, capsys):
    stop = search.rise_time(search.decision_cycles()[4]) + 200e-9
    fake_run(tmp_path, monkeypatch, (CASES / "search_abort.log").read_text(),
             search_vectors(OFFSETS_MV, stop=stop))
    with pytest.raises(RuntimeError, match="aborted"):
        search.main()
    assert " = " not in capsys.readouterr().out


def test_main_fails_on_a_nonzero_status(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, "", search_vectors(OFFSETS_MV), status=1)
    with pytest.raises(RuntimeError, match="status 1"):
        search.main()


def test_main_never_reads_an_old_raw_file(tmp_path, monkeypatch):
    write_raw(tmp_path / search.RAW, search_vectors(OFFSETS_MV))

    def popen(command, cwd, stdout, stderr):
        return FinishedProcess(0)

    monkeypatch.setattr(search.subprocess, "Popen", popen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(FileNotFoundError):
        search.main()
