import re
from pathlib import Path

import numpy as np
import pytest

from measure import search
from synthetic import THETA_MV, FinishedProcess, search_vectors, write_raw

OFFSETS_MV = [3.3, -12.1, 40.2, -0.2, 7.6, 63.9, -44.6, -17.77]


def shared_deck(k):
    return search.shared_deck_text(search.TEMPLATE.read_text(), "/h/header.spice",
                                   "/h/cells.spice", k)


# DECK

@pytest.mark.parametrize("k", [5, 8])
def test_shared_deck_puts_every_comparator_on_one_input(k):
    text = shared_deck(k)
    comparators = re.findall(r"^XC(\d) (\S+) (\S+) ", text, re.MULTILINE)
    assert [int(index) for index, _, _ in comparators] == list(range(1, 9))
    assert all((plus, minus) == ("INP", "INN") for _, plus, minus in comparators)
    assert not re.search(r"^(Bs[pn]|Rs[pn])\d|^Cin\d", text, re.MULTILINE)
    assert "Rsp SP INP 20k\n" in text and "Rsn SN INN 20k\n" in text
    assert "Cinp INP 0 0.5p\n" in text and "Cinn INN 0 0.5p\n" in text
    assert f"{{vcm + theta{k}/2}} + (v(err{k}) + v(probe))/2" in text
    assert f"{{vcm - theta{k}/2}} - (v(err{k}) + v(probe))/2" in text
    assert "${" not in text


def test_shared_deck_keeps_the_default_deck_otherwise():
    default = search.deck_text(search.TEMPLATE.read_text(), "/h/header.spice", "/h/cells.spice")
    shared = shared_deck(5)
    assert shared.splitlines()[1:4] == default.splitlines()[1:4]
    assert default.count(" cmp\n") == shared.count(" cmp\n") == 8
    assert default.count(" srlatch\n") == shared.count(" srlatch\n") == 8
    saves = [line for line in shared.splitlines() if line.startswith("save ")]
    assert saves == [f"save {' '.join(search.saved_vectors())} v(inp) v(inn)"]
    assert not re.search(r"\bINP\b", default) and "v(inp)" not in default


def test_shared_deck_rejects_a_template_without_eight_private_inputs():
    template = search.TEMPLATE.read_text().replace("Rsp3 SP3 INP3 160k\n", "")
    with pytest.raises(ValueError, match="8 slices"):
        search.shared_deck_text(template, "h", "c", 5)


# EVALUATION

@pytest.mark.parametrize("k", [5, 8])
def test_shared_evaluation_takes_comparator_k_alone(k):
    threshold, saturated, failure, table = search.evaluate_shared(search_vectors(OFFSETS_MV), k)
    assert threshold == pytest.approx(THETA_MV[k - 1] + OFFSETS_MV[k - 1], abs=0.25)
    assert not saturated and failure is None
    assert table.shape == (8, len(search.decision_cycles() + search.check_cycles()))


def test_shared_evaluation_picks_k_in_either_order():
    low, high = [0.0] * 8, [0.0] * 8
    low[4], low[7] = -20.0, 30.0
    high[4], high[7] = 30.0, -20.0
    for offsets in (low, high):
        vectors = search_vectors(offsets)
        for k in (5, 8):
            threshold = search.evaluate_shared(vectors, k)[0]
            assert threshold == pytest.approx(THETA_MV[k - 1] + offsets[k - 1], abs=0.25)


def test_shared_evaluation_reports_the_search_edge():
    threshold, saturated, failure, _ = search.evaluate_shared(search_vectors(OFFSETS_MV), 6)
    assert saturated and failure is None
    assert threshold == pytest.approx(THETA_MV[5] + 63.75)


def test_silent_other_comparator_fails_the_shared_search():
    with pytest.raises(RuntimeError, match=r"comparator 3 step 4 .*: no output fired"):
        search.evaluate_shared(search_vectors(OFFSETS_MV, silent=(3, 4)), 8)


def test_unreset_other_comparator_fails_the_shared_search():
    with pytest.raises(RuntimeError, match=r"comparator 7 step 2 .*: output not reset"):
        search.evaluate_shared(search_vectors(OFFSETS_MV, unreset=(7, 2)), 5)


def test_shared_search_checks_only_comparator_k_against_its_nodes():
    threshold, _, failure, _ = search.evaluate_shared(
        search_vectors(OFFSETS_MV, err_slip=(2, 0.2), alternating=4), 8)
    assert failure is None
    assert threshold == pytest.approx(THETA_MV[7] + OFFSETS_MV[7], abs=0.25)
    with pytest.raises(RuntimeError, match="comparator 8: step .*ERR node"):
        search.evaluate_shared(search_vectors(OFFSETS_MV, err_slip=(8, 0.2)), 8)


def test_alternating_comparator_k_fails_its_check_strobes():
    _, _, failure, _ = search.evaluate_shared(search_vectors(OFFSETS_MV, alternating=5), 5)
    assert failure.startswith("comparator 5: decisions 1 0 1 at +10 +10 -10 mV")


def test_shared_search_stopping_at_step_4_fails():
    stop = search.rise_time(search.decision_cycles()[4]) + 200e-9
    with pytest.raises(RuntimeError, match="transient stops"):
        search.evaluate_shared(search_vectors(OFFSETS_MV, stop=stop), 5)


# COMMAND

NOISE_MV = 0.2


def fake_run(tmp_path, monkeypatch, vectors, status=0):
    decks = []

    def popen(command, cwd, stdout, stderr):
        decks.append((Path(cwd) / search.DECK).read_text())
        write_raw(Path(cwd) / search.RAW, vectors)
        return FinishedProcess(status)

    monkeypatch.setattr(search.subprocess, "Popen", popen)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(search.noise, "estimate", lambda *arguments: (NOISE_MV, 18e-9, None))
    return decks


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_shared_mode_prints_its_own_figure_alone(tmp_path, monkeypatch, capsys):
    decks = fake_run(tmp_path, monkeypatch, search_vectors(OFFSETS_MV))
    assert search.main(["--shared", "8"]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) == {"shared_threshold_8_mv"}
    assert float(values["shared_threshold_8_mv"]) == pytest.approx(525.0 - 17.77, abs=0.25)
    assert "XC1 INP INN " in decks[0]


def test_default_mode_prints_no_shared_figure(tmp_path, monkeypatch, capsys):
    decks = fake_run(tmp_path, monkeypatch, search_vectors(OFFSETS_MV))
    search.main()
    values = figures(capsys.readouterr().out)
    assert "threshold_error_mv" in values
    assert not any(name.startswith("shared") for name in values)
    assert "XC1 INP1 INN1 " in decks[0]


def test_shared_mode_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, search_vectors(OFFSETS_MV, alternating=5))
    with pytest.raises(RuntimeError, match="does not follow the input"):
        search.main(["--shared", "5"])
    assert " = " not in capsys.readouterr().out


def test_shared_mode_fails_on_a_nonzero_status(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, search_vectors(OFFSETS_MV), status=1)
    with pytest.raises(RuntimeError, match="status 1"):
        search.main(["--shared", "5"])
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("k", ["0", "9", "five"])
def test_shared_mode_refuses_a_comparator_that_does_not_exist(k, tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, search_vectors(OFFSETS_MV))
    with pytest.raises(SystemExit):
        search.main(["--shared", k])


# SHIFT BETWEEN THE TWO SEARCHES

def test_shared_shift_takes_the_worst_magnitude_in_either_order():
    eighth = {5: 75.25, 8: 524.25}
    worst, k, shifts = search.shared_shift(eighth, {5: 71.25, 8: 526.25})
    assert (worst, k) == (pytest.approx(4.0), 5)
    assert shifts == {5: pytest.approx(-4.0), 8: pytest.approx(2.0)}
    worst, k, _ = search.shared_shift(eighth, {5: 77.25, 8: 520.25})
    assert (worst, k) == (pytest.approx(4.0), 8)


def test_shared_shift_is_not_halved_or_signed():
    worst, _, _ = search.shared_shift({8: 500.0}, {8: 508.0})
    assert worst == pytest.approx(8.0)
    worst, _, _ = search.shared_shift({8: 508.0}, {8: 500.0})
    assert worst == pytest.approx(8.0)


def test_shared_shift_refuses_missing_comparators():
    with pytest.raises(ValueError):
        search.shared_shift({5: 75.0, 8: 525.0}, {8: 525.0})
    with pytest.raises(ValueError):
        search.shared_shift({5: 75.0}, {})


# STIFF TAPS AND INPUT

def test_stiff_deck_holds_ideal_taps_and_no_string():
    text = search.stiff_deck_text(search.TEMPLATE.read_text(), "/h/header.spice",
                                  "/h/cells.spice")
    comparators = re.findall(r"^XC(\d) INP\1 INN\1 (\S+) (\S+) ", text, re.MULTILINE)
    assert [(int(k), plus, minus) for k, plus, minus in comparators] == [
        (k, f"TP{k}", f"TN{k}") for k in range(1, 9)]
    assert not re.search(r"^XREF|csref$|^\+ RN1", text, re.MULTILINE)
    assert text.count(" phasegen\n") == 1
    assert len(re.findall(r"^Rs[pn]\d S[PN]\d IN[PN]\d 1$", text, re.MULTILINE)) == 16


def test_stiff_deck_rejects_a_template_without_its_string():
    template = search.TEMPLATE.read_text().replace("XREF ", "XSTRING ")
    with pytest.raises(ValueError, match="one string"):
        search.stiff_deck_text(template, "/h/header.spice", "/h/cells.spice")
