import re
from pathlib import Path

import numpy as np
import pytest

from measure import input as input_bench
from measure import search
from model import modulator
from synthetic import THETA_MV, FinishedProcess, search_vectors, write_raw

CASES = Path(__file__).parent / "cases"
NOISE_MV = 0.2


def input_deck(common_mode_mv=0.0, input_farads=None, template=None):
    return search.input_deck_text(template or search.TEMPLATE.read_text(), "/h/header.spice",
                                  "/h/cells.spice", common_mode_mv, input_farads)


def default_deck():
    return search.deck_text(search.TEMPLATE.read_text(), "/h/header.spice", "/h/cells.spice")


def changed_lines(text):
    return [(old, new) for old, new in zip(default_deck().splitlines()[1:], text.splitlines()[1:])
            if old != new]


# DECK

@pytest.mark.parametrize("common_mode_mv, shift", [(-25.0, "- 0.025"), (25.0, "+ 0.025"),
                                                   (-10.0, "- 0.01")])
def test_common_mode_moves_every_input_source_alone(common_mode_mv, shift):
    text = input_deck(common_mode_mv)
    for k in range(1, 9):
        assert (f"Bsp{k} SP{k} 0 V = {{vcm {shift} + theta{k}/2}} + (v(err{k}) + v(probe))/2\n"
                in text)
        assert (f"Bsn{k} SN{k} 0 V = {{vcm {shift} - theta{k}/2}} - (v(err{k}) + v(probe))/2\n"
                in text)
        assert f"Cin{k}p INP{k} 0 62.5f\n" in text and f"Rsp{k} SP{k} INP{k} 160k\n" in text
    changed = changed_lines(text)
    assert len(changed) == 16
    assert all(re.match(r"Bs[pn]\d ", old) for old, _ in changed)
    assert len(text.splitlines()) == len(default_deck().splitlines())


def test_common_mode_leaves_the_string_and_its_vcm():
    text = input_deck(-25.0)
    assert "Vvcm VCM_SRC 0 {vcm}\n" in text
    assert ".ic v(RP1)={vcm + theta1/2} v(RN1)={vcm - theta1/2}" in text
    assert text.count("0.025") == 16


def test_large_source_puts_its_share_on_every_comparator():
    text = input_deck(input_farads="625f")
    capacitors = re.findall(r"^Cin(\d)([pn]) IN([PN])\1 0 (\S+)$", text, re.MULTILINE)
    assert sorted((int(k), side) for k, side, _, _ in capacitors) == [
        (k, side) for k in range(1, 9) for side in "np"]
    assert {value for _, _, _, value in capacitors} == {"625f"}
    assert len(re.findall(r"^Rs[pn]\d S[PN]\d IN[PN]\d 160k$", text, re.MULTILINE)) == 16
    changed = changed_lines(text)
    assert len(changed) == 16 and all(old.startswith("Cin") for old, _ in changed)


def test_input_deck_fills_every_placeholder():
    text = input_deck(25.0, "625f")
    assert "${" not in text
    assert text.splitlines()[0].startswith("* Threshold search with the input common mode")
    assert text.count(" cmp\n") == 8


@pytest.mark.parametrize("old, new", [("Cin3n INN3 0 62.5f\n", ""),
                                      ("Bsp6 SP6 0 V = {vcm + theta6/2}",
                                       "Bsp6 SP6 0 V = {0.9 + theta6/2}"),
                                      ("Cin8p INP8 0 62.5f", "Cin8p INP8 VSS 62.5f")])
def test_input_deck_rejects_a_template_that_does_not_match(old, new):
    template = search.TEMPLATE.read_text()
    assert old in template
    with pytest.raises(ValueError, match="8 slices with their own input sources"):
        input_deck(-25.0, "625f", template.replace(old, new))


# ARITHMETIC

def test_shifts_and_slopes_have_a_known_answer():
    nominal = THETA_MV + np.array([1.0, -2.0, 0.5, 3.0, -1.5, 2.0, -4.0, -1.0])
    slope = np.array([2.0, 1.2, 0.6, 0.5, -0.5, -0.6, -1.2, -2.1])
    low, high = nominal - 25.0 * slope, nominal + 25.0 * slope
    np.testing.assert_allclose(input_bench.shifts(nominal, high), 25.0 * slope)
    np.testing.assert_allclose(input_bench.slopes(low, high, -25.0, 25.0), slope)
    np.testing.assert_allclose(input_bench.slopes(high, low, -25.0, 25.0), -slope)
    np.testing.assert_allclose(input_bench.slopes(low, high, -10.0, 10.0), 2.5 * slope)


def test_slopes_refuse_one_common_mode():
    with pytest.raises(ValueError):
        input_bench.slopes(THETA_MV, THETA_MV, 25.0, 25.0)


def test_shifts_refuse_missing_thresholds():
    with pytest.raises(ValueError):
        input_bench.shifts(THETA_MV, THETA_MV[:7])


def test_worst_shift_in_either_order():
    shift = np.zeros(8)
    shift[0], shift[7] = -30.0, 10.0
    assert input_bench.worst_shift(shift) == (1, pytest.approx(-30.0))
    shift[0], shift[7] = 10.0, -30.0
    assert input_bench.worst_shift(shift) == (8, pytest.approx(-30.0))
    shift[0], shift[7] = 29.0, -30.0
    assert input_bench.worst_shift(shift) == (8, pytest.approx(-30.0))
    shift[0], shift[7] = 31.0, -30.0
    assert input_bench.worst_shift(shift) == (1, pytest.approx(31.0))


# BENCH

NOMINAL_MV = np.array([1.0, -2.0, 0.5, 3.0, -1.5, 2.0, -4.0, -1.0])
SLOPE = np.array([2.0, 1.2, 0.6, 0.5, -0.5, -0.6, -1.2, -2.1])
SOURCE_MV = np.array([4.0, 3.0, 1.0, 0.0, 0.0, -1.0, -3.0, -6.0])
SHARED_SHIFT_MV = -1.5
OFFSETS_MV = {"nominal": NOMINAL_MV,
              "common_mode_low": NOMINAL_MV - 25.0 * SLOPE,
              "common_mode_high": NOMINAL_MV + 25.0 * SLOPE,
              "source_5pf": NOMINAL_MV + SOURCE_MV,
              "shared5": NOMINAL_MV + SHARED_SHIFT_MV * (np.arange(1, 9) == 5)}
CONDITION_OFFSETS = {name: OFFSETS_MV[name] for name in input_bench.CONDITIONS}


def fake_run(tmp_path, monkeypatch, offsets=None, status=0, raw=None, **faults):
    """Each condition's search writes the synthetic bench of its own offsets."""
    offsets = offsets or OFFSETS_MV
    decks = {}

    def popen(command, cwd, stdout, stderr):
        name = Path(cwd).name
        decks[name] = (Path(cwd) / search.DECK).read_text()
        if raw and name in raw:
            raw[name](Path(cwd) / search.RAW)
        else:
            write_raw(Path(cwd) / search.RAW,
                      search_vectors(offsets[name], **faults.get(name, {})))
        return FinishedProcess(status)

    monkeypatch.setattr(search.subprocess, "Popen", popen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(input_bench.noise, "estimate", lambda *arguments: (NOISE_MV, 30e-9, None))
    return decks


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_runs_each_condition_in_its_own_folder(tmp_path, monkeypatch, capsys):
    decks = fake_run(tmp_path, monkeypatch)
    assert input_bench.main() == 0
    assert set(decks) == set(input_bench.CONDITIONS) | {"shared5"}
    assert decks["shared5"] == search.shared_deck_text(search.TEMPLATE.read_text(),
                                                       "header.spice", "cells.spice", 5)
    assert "{vcm - 0.025 + theta8/2}" in decks["common_mode_low"]
    assert "{vcm + 0.025 + theta8/2}" in decks["common_mode_high"]
    assert "Cin5p INP5 0 625f\n" in decks["source_5pf"]
    assert decks["nominal"] == search.deck_text(search.TEMPLATE.read_text(), "header.spice",
                                                "cells.spice")


def test_bench_prints_thresholds_shifts_and_slopes(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch)
    input_bench.main()
    values = figures(capsys.readouterr().out)
    for name, offsets in CONDITION_OFFSETS.items():
        for k in range(1, 9):
            assert values[f"threshold_{k}_{name}_mv"] == pytest.approx(
                THETA_MV[k - 1] + offsets[k - 1], abs=0.25)
    for k in range(1, 9):
        assert values[f"shift_{k}_common_mode_high_mv"] == pytest.approx(25 * SLOPE[k - 1],
                                                                         abs=0.5)
        assert values[f"shift_{k}_source_5pf_mv"] == pytest.approx(SOURCE_MV[k - 1], abs=0.5)
        assert values[f"common_mode_slope_{k}"] == pytest.approx(SLOPE[k - 1], abs=0.011)
    assert values["worst_shift_common_mode_low_mv"] == pytest.approx(52.5, abs=0.5)
    assert values["worst_shift_source_5pf_mv"] == pytest.approx(6.0, abs=0.5)
    assert not [name for name in values if name.startswith("shift_") and "nominal" in name]


@pytest.mark.parametrize("shift_mv", [-1.5, 2.25])
def test_bench_prints_the_shared_input_shift_at_threshold_5(tmp_path, monkeypatch, capsys,
                                                            shift_mv):
    offsets = dict(OFFSETS_MV)
    offsets["shared5"] = NOMINAL_MV + shift_mv * (np.arange(1, 9) == 5)
    fake_run(tmp_path, monkeypatch, offsets)
    input_bench.main()
    values = figures(capsys.readouterr().out)
    assert values["shared_threshold_5_mv"] == pytest.approx(
        THETA_MV[4] + NOMINAL_MV[4] + shift_mv, abs=0.25)
    assert values["shared_shift_5_mv"] == pytest.approx(abs(shift_mv), abs=0.5)
    assert "sqnr_shared5_db" not in values


def test_a_saturated_shared_search_fails_the_bench(tmp_path, monkeypatch, capsys):
    offsets = dict(OFFSETS_MV)
    offsets["shared5"] = NOMINAL_MV + np.array([0, 0, 0, 0, 70.0, 0, 0, 0])
    fake_run(tmp_path, monkeypatch, offsets)
    with pytest.raises(RuntimeError, match="shared5: comparator 5 reached the edge"):
        input_bench.main()
    assert " = " not in capsys.readouterr().out


def test_bench_takes_the_worst_sqnr(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch)
    input_bench.main()
    output = capsys.readouterr().out
    values = figures(output)
    expected = {}
    for name in input_bench.CONDITIONS:
        thresholds = [values[f"threshold_{k}_{name}_mv"] for k in range(1, 9)]
        expected[name] = modulator.sqnr_db(thresholds, NOISE_MV)
        assert values[f"sqnr_{name}_db"] == pytest.approx(expected[name], abs=0.01)
    assert values["sqnr_worst_db"] == pytest.approx(min(expected.values()), abs=0.01)
    assert values["comparator_noise_mv"] == pytest.approx(NOISE_MV)
    assert len(set(round(value, 2) for value in expected.values())) > 1


def test_a_saturated_condition_fails_and_prints_no_number(tmp_path, monkeypatch, capsys):
    offsets = dict(OFFSETS_MV)
    offsets["common_mode_high"] = NOMINAL_MV + np.array([0, 0, 0, 0, 0, 0, 0, -70.0])
    fake_run(tmp_path, monkeypatch, offsets)
    with pytest.raises(RuntimeError, match="common_mode_high: comparator 8 reached the edge"):
        input_bench.main()
    output = capsys.readouterr().out
    assert " = " not in output
    assert re.search(r"^ +8 .* edge ", output, re.MULTILINE)


def test_failed_check_strobes_fail_the_bench(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, source_5pf={"alternating": 3})
    with pytest.raises(RuntimeError, match="source_5pf: comparator 3: decisions 1 0 1"):
        input_bench.main()
    assert " = " not in capsys.readouterr().out


def test_a_stopped_run_fails_the_bench(tmp_path, monkeypatch):
    stop = search.rise_time(search.decision_cycles()[4]) + 200e-9
    fake_run(tmp_path, monkeypatch, common_mode_low={"stop": stop})
    with pytest.raises(RuntimeError, match="common_mode_low: transient stops"):
        input_bench.main()


def test_a_nonzero_status_fails_the_bench(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, status=1)
    with pytest.raises(RuntimeError, match="nominal: ngspice exited with status 1"):
        input_bench.main()


def test_a_missing_raw_file_fails_the_bench(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, raw={"common_mode_high": lambda path: None})
    with pytest.raises(RuntimeError, match="common_mode_high: .*search.raw"):
        input_bench.main()
    assert " = " not in capsys.readouterr().out


def test_a_garbled_raw_file_fails_the_bench(tmp_path, monkeypatch, capsys):
    def truncated(path):
        write_raw(path, search_vectors(NOMINAL_MV))
        path.write_bytes(path.read_bytes()[:-4000])

    def garbled(path):
        path.write_bytes(b"Title: search\nPlotname: Transient Analysis\n\x00\x17 rubbish\n")

    for raw in ({"source_5pf": truncated}, {"nominal": garbled}):
        fake_run(tmp_path, monkeypatch, raw=raw)
        with pytest.raises(RuntimeError, match=f"{next(iter(raw))}: "):
            input_bench.main()
    assert " = " not in capsys.readouterr().out


# SEARCH WITH THE COMMON MODE MOVED

def test_search_command_moves_the_common_mode(tmp_path, monkeypatch, capsys):
    decks = []

    def popen(command, cwd, stdout, stderr):
        decks.append((Path(cwd) / search.DECK).read_text())
        write_raw(Path(cwd) / search.RAW, search_vectors(NOMINAL_MV))
        return FinishedProcess(0)

    monkeypatch.setattr(search.subprocess, "Popen", popen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(search.noise, "estimate", lambda *arguments: (NOISE_MV, 30e-9, None))
    assert search.main(["--common-mode", "-10"]) == 0
    assert decks[0].count("{vcm - 0.01 ") == 16
    values = figures(capsys.readouterr().out)
    assert values["threshold_error_mv"] == pytest.approx(4.0, abs=0.25)


def test_search_command_refuses_the_common_mode_with_a_shared_input():
    with pytest.raises(SystemExit):
        search.main(["--shared", "8", "--common-mode", "10"])


# MISMATCH SAMPLES

def sample_folders(tmp_path, errors, edge=(), garbled=(), missing=()):
    bench = tmp_path / "input_low"
    for sample, value in errors.items():
        folder = bench / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        if sample in missing:
            continue
        lines = [f"threshold_{k}_mv = 0.00" for k in range(1, 9)]
        lines.append("threshold_error_mv = ?" if sample in garbled
                     else f"threshold_error_mv = {value:.2f}")
        if sample in edge:
            lines.append("comparator 8 reached the edge of the +-64 mV search")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return bench


def test_samples_give_their_errors_and_the_worst_in_either_order(tmp_path, capsys):
    errors = {sample: 10.0 + 0.25 * sample for sample in range(1, 31)}
    errors[2], errors[11] = 21.5, 20.25
    input_bench.main_range([sample_folders(tmp_path / "a", errors)], 30)
    errors[2], errors[11] = 20.25, 21.5
    input_bench.main_range([sample_folders(tmp_path / "b", errors)], 30)
    lines = capsys.readouterr().out.splitlines()
    worst = [line for line in lines if "worst" in line]
    assert worst == ["input_low worst: 21.50 mV (sample 2), limit 45 mV",
                     "input_low worst: 21.50 mV (sample 11), limit 45 mV"]
    assert lines[9] == "input_low sample 10: threshold_error 12.50 mV"


@pytest.mark.parametrize("fault", ["edge", "garbled", "missing"])
def test_a_failed_sample_fails_the_range(tmp_path, fault):
    errors = {sample: 12.0 for sample in range(1, 31)}
    bench = sample_folders(tmp_path, errors, **{fault: (17,)})
    with pytest.raises(RuntimeError, match="sample 17"):
        input_bench.main_range([bench], 30)


def test_a_short_range_fails(tmp_path):
    bench = sample_folders(tmp_path, {sample: 12.0 for sample in range(1, 29)})
    with pytest.raises(RuntimeError, match="1 to 30 expected"):
        input_bench.main_range([bench], 30)
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no sample folders"):
        input_bench.main_range([tmp_path / "empty"], 30)
