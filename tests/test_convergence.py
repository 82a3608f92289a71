import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import convergence  # noqa: E402


def lay_out(tmp_path, name, log, ibat_scale=1.0, bench="pump_pm", corner="tt"):
    """A signoff sim output folder with one run: its log, its deck's vdd and its waveforms, the
    battery current scaled."""
    folder = tmp_path / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, log), folder / "run.log")
    (folder / "run.sp").write_text("* run at tt\n.param vdd=1.8\nv1 a 0 1\n")
    lines = open(os.path.join(CASES, "whole_spm.txt")).read().splitlines()
    column = lines[0].split().index("i(vbatoc)")
    rows = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[column] = repr(float(values[column]) * ibat_scale)
        rows.append(" ".join(values))
    (folder / "whole.txt").write_text("\n".join(rows) + "\n")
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


def test_run_figures_add_the_post_measurement(tmp_path):
    folder = os.path.join(lay_out(tmp_path, "run", "convergence_reference.log"), "spec", "pump_pm", "tt")
    figures, seconds = convergence.run_figures(folder, "whole")
    # the waveforms give 300 uA and codes 22, 9 and 15 in place of the log's own lines
    assert figures["ibat_ua"] == pytest.approx(300, rel=0.01)
    assert (figures["code_hi"], figures["code_lo"], figures["code_ld"]) == (22, 9, 15)
    assert figures["start_excursion_v"] == 0.012
    assert seconds == pytest.approx(1500.25)
    with pytest.raises(convergence.RecordError):
        convergence.run_figures(folder, "nokind")
    os.remove(os.path.join(folder, "whole.txt"))
    with pytest.raises(convergence.RecordError):
        convergence.run_figures(folder, "whole")


def test_supply_must_be_single(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.8\n.param vdd=1.71\n")
    with pytest.raises(convergence.RecordError):
        convergence.supply_of(str(tmp_path))
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.71\n")
    assert convergence.supply_of(str(tmp_path)) == 1.71


def test_main_status(tmp_path, capsys):
    reference = lay_out(tmp_path, "reference", "convergence_reference.log")
    candidate = lay_out(tmp_path, "candidate", "convergence_candidate.log", ibat_scale=1.02)
    benches = ["--benches", "pump_pm:whole"]
    assert convergence.main(["convergence.py", reference, candidate, *benches, "--corners", "tt"]) == 1
    out = capsys.readouterr().out
    assert "ibat_ua" in out and "| 1500 | 300 |" in out
    assert convergence.main(["convergence.py", reference, reference, *benches, "--corners", "tt"]) == 0
    assert convergence.main(["convergence.py", reference, candidate, *benches, "--corners", "ss_cold"]) == 2
