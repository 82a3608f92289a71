import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import convergence  # noqa: E402


def lay_out(tmp_path, name, log, bench="pump_pm", corner="tt"):
    folder = tmp_path / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, log), folder / "run.log")
    return str(tmp_path / name)


def test_reads_figures_and_cpu():
    figures, seconds = convergence.read_figures(os.path.join(CASES, "convergence_reference.log"))
    assert figures["ibat_ua"] == 418.1
    assert figures["code_lo"] == 14
    assert seconds == pytest.approx(1500.25)


def test_known_differences():
    reference, _ = convergence.read_figures(os.path.join(CASES, "convergence_reference.log"))
    candidate, _ = convergence.read_figures(os.path.join(CASES, "convergence_candidate.log"))
    disagree, worst = convergence.compare(reference, candidate)
    # ictl 14.8 against 14.9 is 0.68%, the largest; ibat 0.29%; the window current is judged
    # against 0.5% of its 10 uA limit, so 0.02 uA passes
    assert [row[0] for row in disagree] == ["ictl_ua"]
    assert worst == pytest.approx(0.1 / 14.8, rel=1e-6)


def test_a_changed_code_disagrees_in_both_orders():
    reference, _ = convergence.read_figures(os.path.join(CASES, "convergence_reference.log"))
    for shifted in (14, 16):
        candidate = dict(reference, code_ld=shifted)
        disagree, _ = convergence.compare(reference, candidate)
        assert [(row[0], row[2]) for row in disagree] == [("code_ld", shifted)]
        disagree, _ = convergence.compare(candidate, reference)
        assert [(row[0], row[1]) for row in disagree] == [("code_ld", shifted)]


def test_a_doubled_current_disagrees():
    reference, _ = convergence.read_figures(os.path.join(CASES, "convergence_reference.log"))
    disagree, worst = convergence.compare(reference, dict(reference, ibat_ua=2 * 418.1))
    assert [row[0] for row in disagree] == ["ibat_ua"]
    assert worst == pytest.approx(1.0)


def test_missing_figure_fails():
    reference, _ = convergence.read_figures(os.path.join(CASES, "convergence_reference.log"))
    candidate = dict(reference)
    del candidate["decided_edges"]
    with pytest.raises(convergence.RecordError):
        convergence.compare(reference, candidate)


def test_garbled_and_missing_logs_fail(tmp_path):
    garbled = tmp_path / "run.log"
    garbled.write_text("ibat_ua = 4l8.1\n")
    with pytest.raises(convergence.RecordError):
        convergence.read_figures(str(garbled))
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: nothing printed\n")
    with pytest.raises(convergence.RecordError):
        convergence.read_figures(str(empty))
    with pytest.raises(convergence.RecordError):
        convergence.read_figures(str(tmp_path / "absent.log"))


def test_main_status(tmp_path, capsys):
    reference = lay_out(tmp_path, "reference", "convergence_reference.log")
    candidate = lay_out(tmp_path, "candidate", "convergence_candidate.log")
    assert convergence.main(["convergence.py", reference, candidate, "--benches", "pump_pm", "--corners", "tt"]) == 1
    assert "ictl_ua 14.8 against 14.9" in capsys.readouterr().out
    assert convergence.main(["convergence.py", reference, reference, "--benches", "pump_pm", "--corners", "tt"]) == 0
    assert convergence.main(["convergence.py", reference, candidate, "--benches", "pump_pm", "--corners", "ss_cold"]) == 2
