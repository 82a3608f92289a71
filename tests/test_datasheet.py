import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import datasheet

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def case(name):
    return os.path.join(CASES, name)


def demo_run(folder, values="datasheet_values.csv"):
    spec = folder / "datasheet_demo" / "spec"
    (spec / "pump_pm" / "tt").mkdir(parents=True)
    shutil.copy(case(values), spec / "values.csv")
    shutil.copy(case("datasheet_table.md"), spec / "table.md")
    shutil.copy(case("whole_spm.txt"), spec / "pump_pm" / "tt" / "whole.txt")
    return folder


def test_values_known_answer():
    values = datasheet.read_values(case("datasheet_values.csv"), CORNERS)
    assert [value for _, value, _, _ in values["pm_current"]["ss_cold"]] == [422.1]
    assert set(values["pm_current"]) == set(CORNERS)
    assert [where for where, _, _, _ in values["charge_stop_mismatch"]["tt"]] == [
        "tt sample 1", "tt sample 2", "tt sample 3"]
    text = datasheet.figure_text(values["charge_stop_mismatch"]["tt"], samples=3)
    assert text == "4.204 to 4.235 (3 samples)"


def test_values_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(case("datasheet_garbled.csv"), CORNERS)
    for text in ("row,where,value\npm_current,tt,1\n", "row,where,value,unit,netlist\n",
                 "row,where,value,unit,netlist\npm_current,slow,1,uA,configured\n",
                 "row,where,value,unit,netlist\npm_current,tt,nan,uA,configured\n"):
        path = tmp_path / "values.csv"
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(str(path), CORNERS)


def test_values_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "values.csv"), CORNERS)


def test_config_and_pending():
    config = datasheet.read_config(case("datasheet_demo.toml"))
    pending = datasheet.read_pending(case("datasheet_pending"))
    by_name = {row["name"]: row for row in config["rows"]}
    assert by_name["charge_stop_mismatch"]["corners"] == ["tt"]
    assert by_name["controller_current"]["corners"] == ["tt"]
    assert datasheet.is_pending(pending, "datasheet_demo", "controller_current")
    assert not datasheet.is_pending(pending, "datasheet_demo", "pm_current")
    assert not datasheet.is_pending(pending, "other", "controller_current")


def test_row_table(tmp_path):
    run = demo_run(tmp_path)
    config = datasheet.read_config(case("datasheet_demo.toml"))
    pending = datasheet.read_pending(case("datasheet_pending"))
    corners, rows = datasheet.row_table(config, str(run), pending, False)
    assert corners == CORNERS
    rows = {row[0]: row for row in rows}
    assert rows["pm_current"][2:7] == ["at least 300", "uA", "418.1", "422.1", "413.9"]
    assert rows["pm_current"][7:] == ["schematic, extracted rcp_cell", "met"]
    assert rows["controller_current"][4:7] == ["14.6", "", ""]
    assert rows["controller_current"][8].startswith("not met, pending")
    assert rows["charge_stop_mismatch"][7] == "schematic"
    assert rows["efficiency"][4] == "no figure"
    assert rows["efficiency"][7].startswith("model")


def test_row_table_without_its_row_fails(tmp_path):
    run = demo_run(tmp_path)
    table = run / "datasheet_demo" / "spec" / "table.md"
    table.write_text("".join(line for line in open(case("datasheet_table.md")) if "mismatch" not in line))
    config = datasheet.read_config(case("datasheet_demo.toml"))
    with pytest.raises(datasheet.DatasheetError, match="charge_stop_mismatch"):
        datasheet.row_table(config, str(run), [], False)
    rows = dict((row[0], row) for row in datasheet.row_table(config, str(run), [], True)[1])
    assert rows["charge_stop_mismatch"][-1] == "not in this run"


def test_records_known_answer():
    records = datasheet.read_records(case("records_small.txt"))
    assert len(records) == 12
    assert records[1]["mode_gain"] == 5 and records[1]["ratio"] == pytest.approx(0.32)
    assert records[-1]["ibat_ua"] == pytest.approx(420.3)


def test_records_failed_or_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="failed"):
        datasheet.read_records(case("records_failed.txt"))
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_records(str(tmp_path / "records.txt"))
    path = tmp_path / "records.txt"
    path.write_text(open(case("records_small.txt")).read().replace(" 5 61.4 ", " 4 61.4 "))
    with pytest.raises(datasheet.DatasheetError, match="no mode"):
        datasheet.read_records(str(path))


def test_generator_writes_rows_and_plots(tmp_path):
    pytest.importorskip("matplotlib")
    run = demo_run(tmp_path / "run")
    out = tmp_path / "doc"
    status = datasheet.main(["datasheet.py", str(run), "--records", case("records_small.txt"),
                             "--config", case("datasheet_demo.toml"), "--pending", case("datasheet_pending"),
                             "--out", str(out)])
    assert status == 0
    rows = (out / "datasheet_rows.rst").read_text()
    assert rows.startswith(f".. generated by doc/datasheet.py from {run}")
    assert "4.204 to 4.235 (3 samples)" in rows
    for name in ("datasheet_sequence.png", "datasheet_ratio.png", "datasheet_modes.png"):
        assert (out / name).stat().st_size > 1000


def test_generator_without_records_fails(tmp_path, capsys):
    run = demo_run(tmp_path / "run")
    status = datasheet.main(["datasheet.py", str(run), "--records", str(tmp_path / "absent.txt"),
                             "--config", case("datasheet_demo.toml"), "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "absent.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
